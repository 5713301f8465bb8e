# bias-checks-2026-12-22

Three checks of the threshold-referenced bias (sizing F) on the aquit_lo schematic of run
lo-2026-12-22, outside CI. Each table is the command's own output.

## Headroom

`.venv/bin/python benches/headroom.py`, exit 0, about 2 s. Operating points with EN low at
ss (wcs resistors, IREF 9.8 uA) and ff (bcs, 10.2 uA), -20 and 85 C, codes 0 and 255. The
devices judged are the IREF mirror and its copies, MPB and MPS, M1, M2, the masters and every
reference, base and tap unit of the DAC; a device under 1 nA is not judged (the dump diode
at code 255).

47 devices, limit 50 mV
| process | temp (C) | code | least margin (mV) | device | below limit | not judged |
|---|---|---|---|---|---|---|
| ss | -20 | 0 | 54.5 | XM2 | 0 | 0 |
| ss | -20 | 255 | 54.5 | XM2 | 0 | 1 |
| ss | 85 | 0 | 138.8 | XM2 | 0 | 0 |
| ss | 85 | 255 | 79.8 | XMMC | 0 | 1 |
| ff | -20 | 0 | 162.8 | XMIR | 0 | 0 |
| ff | -20 | 255 | 162.8 | XMIR | 0 | 1 |
| ff | 85 | 0 | 65.7 | XMIR | 0 | 0 |
| ff | 85 | 255 | 65.7 | XMIR | 0 | 1 |
headroom.min_margin_mv = 54.5

The plan's sizes (variant A of run bias-study-2026-12-22) gave 46.8 mV for the IREF diode
at ff, 85 C and 49.5 mV for the NMOS master copy XMMC at ss, -20 C, code 255 with the same
command on a netlist with those sizes.

## Power-up

`.venv/bin/python benches/powerup.py`, exit 0, 47 s wall and 125 CPU-seconds. VDD ramps from
0 to 1.2 V in 1 us with EN low; IREF follows the supply (its value times V(VDD) / 1.2 V, at
most its full value). The time is from the start of the ramp until the current of the NMOS
master diode, which is the DAC's output, stays within 1 % of its final value; the final value
is checked against an operating point at full supply. Time step capped at 20 ns, 80 us runs.

| corner | code | DAC current, end of run (uA) | at op (uA) | end / op - 1 (ppm) | settled to 1 % (us) | within 20 us | CPU (s) |
|---|---|---|---|---|---|---|---|
| tt | 0 | 18.4739 | 18.4739 | -0.11 | 12.98 | yes | 7.1 |
| tt | 128 | 31.8910 | 31.8911 | -0.28 | 12.98 | yes | 8.1 |
| tt | 255 | 45.1918 | 45.1918 | -0.13 | 12.98 | yes | 7.2 |
| ss_hot | 0 | 16.9621 | 16.9621 | -0.37 | 14.61 | yes | 9.1 |
| ss_hot | 128 | 29.2781 | 29.2781 | -0.2 | 14.61 | yes | 8.3 |
| ss_hot | 255 | 41.4810 | 41.4810 | +0.095 | 14.62 | yes | 11.9 |
| ff_cold | 0 | 19.6504 | 19.6504 | -0.039 | 11.79 | yes | 7.2 |
| ff_cold | 128 | 33.9238 | 33.9238 | -0.3 | 11.79 | yes | 8.2 |
| ff_cold | 255 | 48.0762 | 48.0761 | +0.4 | 11.79 | yes | 9.7 |
| sf | 0 | 19.9587 | 19.9587 | -0.41 | 12.49 | yes | 8.6 |
| sf | 128 | 34.4515 | 34.4515 | -0.19 | 12.49 | yes | 6.9 |
| sf | 255 | 48.8128 | 48.8128 | -0.63 | 12.50 | yes | 7.9 |
| fs | 0 | 17.0640 | 17.0640 | -0.45 | 13.50 | yes | 7.2 |
| fs | 128 | 29.4578 | 29.4578 | -0.51 | 13.50 | yes | 8.8 |
| fs | 255 | 41.7477 | 41.7477 | -0.083 | 13.51 | yes | 9.1 |

The slowest corner is ss_hot at 14.62 us, against the 20 us target. The time hardly depends
on the code, because it is set by the gate line VG of the DAC's 511 units (its 80-unit
diode among them), which the 8.4 uA of the reference slews and then settles.

## Supply current by part

`.venv/bin/python benches/current_split.py --code 88 --corner tt`, exit 0. Code 88 is the
drift bench's tt code for 2.358 GHz. Each part's VDD connection is fed through its own
zero-volt source inside a copy of the subcircuit; IREF comes from its own source and is not
counted. The chain is still the stand-in of aquit_lo_inv and two aquit_lo_buf cells.

| part | lines | EN high, mean over 10 periods (uA) | EN low, op (uA) |
|---|---|---|---|
| ring | 5 | 100.3290 | 0.0003 |
| masters | 4 | 26.4742 | 26.4734 |
| dac | 1 | 53.6516 | 53.6515 |
| bias | 8 | 0.9116 | 0.9116 |
| chain | 3 | 150.9811 | 0.0002 |
| code | 32 | 0.0004 | 0.0004 |
| sum of parts | | 332.3479 | 81.0374 |
| -i(Vsup) | | 332.3479 | 81.0374 |
| sum against -i(Vsup) | | -4.56e-11 % | -1.44e-09 % |


Of the DAC's 53.65 uA, 8.43 uA is the reference diode's, the current that M2 and the IREF
copy pull through it. Ring, masters, DAC and bias together draw 181.4 uA running, against
the plan's 167 uA (ring 86, masters 26, DAC 55, bias 1); the ring takes 14 uA more than the
plan's figure. With EN low 81.0 uA still flows: the bias, the DAC and both masters stay on.
