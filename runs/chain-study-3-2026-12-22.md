# chain-study-3-2026-12-22: a capacitively coupled first stage

Run on 2026-12-22 with `benches/chain_study.py` on a copy of the aquit_lo schematic netlist as
drawn on main (DAC reference 62 units, IREF share raised), LO taken from I2 and LOB from I3 as
in the earlier studies, 30 fF on each output, 10 periods after 12 ns. Study only: nothing of it
is drawn in xschem, and no signoff run covers it.

The chain: I1 and the two dummy loads each coupled to their ring node through a cap_cmim of
3.2 x 3.2 um (about 15 fF), each input biased from its own output through rhigh 0.5 um wide,
with a PMOS 0.15/0.13 um on EN that holds the input at VDD while EN is low. I1 0.42 / 0.93,
I1B 0.98 / 2.6, I2A 0.8 / 2.0, I2 1.76 / 3.7, gate 0.7 / 0.9, I3 2.2 / 3.7 (NMOS / PMOS, um).

Command of the final form (the tee):

    benches/chain_study.py '{"lob":"split","i1":[0.42,0.93],"i1b":[0.98,2.6],"i2a":[0.8,2.0],"i2":[1.76,3.7],"tg":[0.7,0.9],"i3":[2.2,3.7],"ac":[3.2,34],"ac_mid":[2,2],"settle":12e-9}' --codes 0,55,128,255 --workers 6

## Final form: rhigh 2 x 17 um with an NMOS gate 2 x 2 um to VSS between the halves

| corner | code | f (GHz) | LO duty | LOB duty | skew rise / fall (ps) | N3 / A1 / A duty | LO swing (V) | LOB swing (V) | VDD (uA) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0 | 1.966 | 51.1 | 48.8 | 6.0 / 6.5 | 53.5 / 49.9 / 52.1 | -0.03 to 1.24 | -0.01 to 1.22 | 438.6 |
| tt | 55 | 2.330 | 50.2 | 49.4 | 4.8 / 6.2 | 53.4 / 49.8 / 51.6 | -0.03 to 1.24 | -0.01 to 1.21 | 516.4 |
| tt | 128 | 2.693 | 49.2 | 49.7 | 1.9 / 6.1 | 53.9 / 50.1 / 50.9 | -0.03 to 1.23 | -0.01 to 1.17 | 589.3 |
| tt | 255 | 3.052 | 48.3 | 48.6 | 4.0 / 6.3 | 54.5 / 50.5 / 50.6 | -0.02 to 1.23 | 0.02 to 1.10 | 661.2 |
| ss_hot | 0 | 1.765 | 49.8 | 49.9 | 5.0 / 6.8 | 53.0 / 50.0 / 50.9 | -0.03 to 1.24 | -0.01 to 1.21 | 387.9 |
| ss_hot | 55 | 2.066 | 48.6 | 50.5 | 2.4 / 6.6 | 53.5 / 50.3 / 50.1 | -0.03 to 1.24 | -0.01 to 1.19 | 448.0 |
| ss_hot | 128 | 2.321 | 47.5 | 50.6 | 2.2 / 6.2 | 54.0 / 50.6 / 49.6 | -0.03 to 1.23 | 0.01 to 1.15 | 497.0 |
| ss_hot | 255 | 2.556 | 46.4 | 50.2 | 8.1 / 5.1 | 54.5 / 50.9 / 49.4 | -0.02 to 1.21 | 0.06 to 1.08 | 542.5 |
| ff_cold | 0 | 2.193 | 51.8 | 47.7 | 4.4 / 6.6 | 54.8 / 50.3 / 52.7 | -0.03 to 1.24 | -0.01 to 1.22 | 496.4 |
| ff_cold | 55 | 2.599 | 51.5 | 47.8 | 3.8 / 6.4 | 54.0 / 49.9 / 52.8 | -0.03 to 1.24 | -0.01 to 1.21 | 585.9 |
| ff_cold | 128 | 3.055 | 50.8 | 48.0 | 2.3 / 6.2 | 54.0 / 49.9 / 52.4 | -0.03 to 1.24 | -0.01 to 1.20 | 683.1 |
| ff_cold | 255 | 3.578 | 49.9 | 47.1 | 2.2 / 6.4 | 54.7 / 50.3 / 51.9 | -0.02 to 1.23 | -0.00 to 1.13 | 791.4 |
| sf | 0 | 2.129 | 50.6 | 49.4 | 5.0 / 5.1 | 54.9 / 51.6 / 52.4 | -0.02 to 1.24 | -0.01 to 1.22 | 471.0 |
| sf | 55 | 2.492 | 49.9 | 49.7 | 3.5 / 4.9 | 54.8 / 51.7 / 52.1 | -0.02 to 1.24 | -0.01 to 1.20 | 547.6 |
| sf | 128 | 2.829 | 49.2 | 49.5 | 0.2 / 4.9 | 55.3 / 52.1 / 51.8 | -0.02 to 1.24 | 0.00 to 1.17 | 615.5 |
| sf | 255 | 3.148 | 48.6 | 47.7 | 6.1 / 5.8 | 55.8 / 52.6 / 51.8 | -0.02 to 1.23 | 0.03 to 1.09 | 680.0 |
| fs | 0 | 1.810 | 51.6 | 47.9 | 5.1 / 7.6 | 52.1 / 48.4 / 52.0 | -0.03 to 1.24 | -0.02 to 1.22 | 408.1 |
| fs | 55 | 2.173 | 50.7 | 48.6 | 4.0 / 7.3 | 52.0 / 48.2 / 51.3 | -0.03 to 1.24 | -0.02 to 1.21 | 484.8 |
| fs | 128 | 2.554 | 49.4 | 49.1 | 1.3 / 7.0 | 52.5 / 48.3 / 50.3 | -0.03 to 1.23 | -0.01 to 1.18 | 562.4 |
| fs | 255 | 2.952 | 48.0 | 48.5 | 4.6 / 7.2 | 53.2 / 48.7 / 49.5 | -0.03 to 1.22 | 0.00 to 1.10 | 640.0 |

Over these 20 points: LO 46.4 to 51.8 %, LOB 47.1 to 50.6 %, skew at most 8.1 ps (ss_hot, code
255); f at code 0 at ff_cold 2.193 GHz, at code 255 at ss_hot 2.556 GHz; 516.4 uA at tt code 55
(2.330 GHz), against 503.5 uA for the drawn chain at code 55.

## The forms tried before it (codes 0 and 255)

| form | f code 255 ss_hot / code 0 ff_cold (GHz) | LO duty | LOB duty | skew max (ps) | corners |
|---|---|---|---|---|---|
| cap 3.2 um, rhigh 34 um, drawn chain after I1 | 2.523 / 2.233 | 33.2 to 44.3 (tt) | 55.4 to 76.9 (tt) | 20.6 | tt, ss_hot; ff_cold stopped |
| the same, I1B PMOS 2.6 um | 2.523 / 2.233 | 42.5 to 50.2 | 48.7 to 55.7 | 8.4 | all five |
| as above, I2A 0.85 / 2.0, I2 1.76 / 4.0 | 2.523 / 2.233 | 48.4 to 52.6 | 48.7 to 55.1 | 12.4 | tt, ss_hot, ff_cold |
| as above, I3 2.4 / 3.7 | 2.523 / 2.233 | 48.2 to 52.7 | 45.8 to 49.4 | 8.0 | all five |
| I2A 0.8 / 2.0, I2 1.76 / 3.7, I3 2.2 / 3.7 | 2.523 / 2.233 | 45.8 to 51.6 | 47.4 to 51.9 | 7.7 | all five |
| the same, cap 2.3 um, rhigh 60 um | 2.442 / 2.069 | 44.1 to 51.7 | 42.0 to 53.4 | 17.0 | tt, ss_hot, ff_cold |
| the same, I1 0.3 / 0.66 | 2.487 / 2.130 | 39.0 to 56.5 | 12.3 to 55.0 | 47.1 | tt code 255 stopped |
| cap 4.5 um, rhigh 34 um | 2.479 / 2.222 | 46.4 to 51.5 | 48.0 to 51.6 | 6.7 | ss_hot, ff_cold |
| cap 6 um, rhigh 20 um | 2.690 / 2.642 | 46.4 to 51.4 | 46.0 to 49.9 | 13.1 | ss_hot, ff_cold |
| cap 3.2 um, rhigh 15 um | 2.812 / 2.775 | 46.0 to 51.4 | 41.4 to 49.0 | 27.9 | ss_hot, ff_cold |
| cap 3.2 um, rhigh 68 um | 2.281 / 1.917 | 45.6 to 51.6 | 48.0 to 53.4 | 7.1 | ss_hot, ff_cold |
| cap 3.2 um, rhigh 2 x 34 um with the tee | 2.426 / 2.028 | 46.6 to 51.7 | 47.8 to 51.2 | 6.6 | ss_hot, ff_cold |

What was seen:
- A1 holds 48.2 to 52.6 % over every code and corner of the final form, where the drawn
  inverter I1 moved 2 to 4 points with the code: with the input's mean set by the stage's own
  output, the crossing follows the ring node's mean, not the edge speed.
- The ring's frequency depends on the resistor: a shorter resistor raises it at both ends of
  the sweep (rhigh 15 um: 2.775 GHz at ff_cold code 0), a longer one lowers it. Two paths were
  not separated: I1's output reaching the ring node through the resistor and the capacitor, and
  the resistor's own capacitance loading the input. The tee lowers the first and raised the
  frequency at both ends against the single resistor of the same length.
- The supply current rose by about 13 uA at code 55, from the three biased stages.
