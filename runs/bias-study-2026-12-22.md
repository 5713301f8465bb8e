# bias-study-2026-12-22

Six sizings of the threshold-referenced bias on the aquit_lo schematic, before the chosen
one (F) was drawn into xschem/aquit_lo.sch. Each variant was the schematic netlist with the
sizes below replaced. The figures come from `drift.run` and `drift.simulate` of
benches/drift.py, called by a scratch driver that replaced the sizes as
`benches/drift_study.py --set` does (the driver was not committed; the committed script
reproduces variant A's nominal ff figures, see the last section). Headers in signoff's form,
VDD 1.2 V, f at I1's output as in the tune bench, one thread a run, 5 to 7 runs at a time
on 8 cores.

Every variant has the DAC reference diode at 80 units (unit about 0.1 uA), base 176 units,
M1 1 / 1 um, M2 2 / 0.5 um, RB rppd 0.5 x 67 um, and NMOS masters of 0.72 / 0.25 um
(XMMN, XMDN, XMMC) unless the row says otherwise.

| variant | change | IREF mirror unit | PMOS master XMMP |
|---|---|---|---|
| A | the plan's sizes | 1 / 2 um | 1.44 / 0.25 um |
| B | A with masters of two fingers (1.44 / 0.25 and 2.88 / 0.25 um) and a 40-unit reference (unit 0.2 uA) | 1 / 2 um | 2.88 / 0.25 um |
| C | A with masters at 0.2 um | 1 / 2 um | 1.44 / 0.2 um |
| D | A with 0.4 uA of IREF into VG (XMDR one unit) | 1 / 2 um | 1.44 / 0.25 um |
| E | A with 1.2 uA of IREF into VG (XMDR three units) | 1 / 2 um | 1.44 / 0.25 um |
| F | A with narrower IREF units and a wider PMOS master, for headroom | 0.5 / 2 um | 1.6 / 0.25 um |

## Frequency plan

Single codes at the corner's own temperature.

| variant | f0 ff_cold (GHz) | f255 ss_hot (GHz) | f255 tt (GHz) | f255 ff_cold (GHz) |
|---|---|---|---|---|
| A | 2.0813 | 2.6633 | 3.1093 | 3.5490 |
| B | 2.0673 | 2.6538 | 3.0960 | 3.5297 |
| C | 2.1929 | 2.6160 | 3.0904 | 3.5839 |
| D | 2.0103 | 2.6152 | 3.0384 | 3.4499 |
| E | 2.1503 | 2.7054 | 3.1723 | 3.6394 |
| F | 2.0339 | 2.6240 | 3.0624 | 3.4911 |

## Drift, nominal parts

Code picked for 2.358 GHz at 27 C with the corner's process, resistors and IREF, then LO
at -20 and 85 C, given as LO minus 2.358 GHz in MHz (the window is +/-45 MHz).

| variant | tt | ss, wcs, 9.8 uA | ff, bcs, 10.2 uA | sf | fs | worst |
|---|---|---|---|---|---|---|
| A | 79: -27.6 / -4.6 | 129: +9.8 / -27.5 | 35: -30.6 / -9.8 | 46: -29.8 / +11.2 | 114: -12.3 / -26.9 | -30.6 |
| B | 82: -23.3 / -4.8 | 132: +10.8 / -28.4 | 38: -26.0 / -12.4 | 49: -24.4 / +11.0 | 117: -9.1 / -27.6 | -28.4 |
| C | 69: +13.6 / -46.2 | 129: +30.5 / -52.6 | 25: +12.9 / -52.6 | 38: +8.6 / -29.8 | 103: +30.1 / -66.8 | -66.8 |
| D | 94: -16.8 / -19.3 | 144: +13.8 / -39.8 | 49: -19.1 / -29.0 | 58: -20.5 / -0.5 | 133: +2.3 / -43.5 | -43.5 |
| E | 66: -35.0 / +10.3 | 115: +4.4 / -18.2 | 23: -38.6 / +8.8 | 35: -39.9 / +20.2 | 98: -21.1 / -8.8 | -39.9 |
| F | 88: -19.0 / -14.2 | 140: +10.7 / -34.6 | 44: -21.0 / -24.3 | 54: -22.2 / +1.8 | 124: -4.6 / -38.3 | -38.3 |

Each cell reads code: at -20 C / at 85 C. At 27 C every part lands within 3.3 MHz of the
target.

## Drift under mismatch

10 samples (seeds 1 to 10, mismatch libraries), each trimmed on its own at 27 C.

| variant | corner | codes | worst sample (MHz from 2.358 GHz) |
|---|---|---|---|
| A | ff, bcs, 10.2 uA | 19 to 63 | -37.9 (seed 3, -20 C) |
| A | ff, wcs, 10.2 uA | 55 to 108 | -42.3 (seed 10, -20 C) |
| B | ff, bcs, 10.2 uA | 18 to 55 | -35.9 (seed 2, -20 C) |
| C | ff, bcs, 10.2 uA | 7 to 55 | -64.9 (seed 4, 85 C) |
| D | ff, bcs, 10.2 uA | 32 to 79 | -38.2 (seed 5, 85 C) |
| E | ff, bcs, 10.2 uA | 8 to 49 | -49.1 (seed 10, -20 C) |
| F | ff, bcs, 10.2 uA | 28 to 74 | -36.7 (seed 5, 85 C) |

The seeds draw different parts in B, whose reference has fewer instances, so its samples
are not paired with the others'.

## What the variants show

- The IREF share moves the drift between the cold and the hot end (D against E): less of
  the constant IREF makes the part slower when hot and faster when cold. 0.8 uA balances
  the two ends.
- Masters at 0.2 um (C) leave the hot end 47 to 67 MHz low; the stand-in study of the plan
  had retuned the share with that length, which was not repeated here.
- Doubling the masters' area (B) changes the worst sample by 2 MHz and the code spread not
  at all, at the cost of twice the DAC current (about 55 uA more at the tt trim code), so
  the masters keep one finger. The trim-code spread comes from more than the masters.
- F was made to meet the headroom condition (A left the IREF diode at 46.8 mV and XMMC at
  49.5 mV, `benches/headroom.py`). The wider PMOS master lowers the PMOS stage current,
  which moves the drift towards the hot end like a smaller IREF share, and lowers the top
  of the sweep (3.49 against 3.55 GHz at ff_cold). F is the sizing drawn.

## Reproduced by the committed script

Run drift-study-2026-12-22 ran variant A, nominal, at ff with bcs resistors through
`benches/drift_study.py --set`: code 35 and 2.3275 / 2.3584 / 2.3485 GHz at -20 / 27 / 85 C,
against 35 and 2.3274 / 2.3583 / 2.3482 GHz here. The small difference comes from the later
netlist (reference and base as one instance each, 6 ns settling).
