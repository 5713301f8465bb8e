# bias-trim-2026-12-22

The IREF share of the DAC reference, traded against RB, on the schematic with the drawn
output chain and a DAC reference of 62 units, outside CI. Each variant is a copy of the
netlist with XMDR (0.5 / 2 um units, IREF copied into VG) and XRB (rppd, 0.5 um wide) changed,
run as `.venv/bin/python benches/drift_study.py drift --process P --res R --iref I
--netlist VARIANT --workers 1`: the nominal part trimmed at 27 C by successive
approximation and held at -20 and 85 C. The worst column is the largest distance of the three
frequencies from 2.358 GHz.

| variant | MDR units | RB length (um) | process, resistors, IREF | code | -20 C (GHz) | 27 C (GHz) | 85 C (GHz) | worst (MHz) |
|---|---|---|---|---|---|---|---|---|
| w1 | 3 | 70.8 | tt, typ, 10 uA | 55 | 2.3385 | 2.3599 | 2.3525 | -19.5 |
| w1 | 3 | 70.8 | ss, wcs, 9.8 uA | 116 | 2.3634 | 2.3577 | 2.3325 | -25.5 |
| w1 | 3 | 70.8 | ff, bcs, 10.2 uA | 17 | 2.3351 | 2.3598 | 2.3432 | -22.9 |
| w1 | 3 | 70.8 | sf, typ, 10 uA | 29 | 2.3373 | 2.3603 | 2.3621 | -20.7 |
| w1 | 3 | 70.8 | fs, typ, 10 uA | 82 | 2.3492 | 2.3593 | 2.3338 | -24.2 |
| w2 | 4 | 75 | tt, typ, 10 uA | 53 | 2.3241 | 2.3550 | 2.3625 | -34.0 |
| w2 | 4 | 75 | ff, bcs, 10.2 uA | 14 | 2.3188 | 2.3552 | 2.3579 | -39.1 |
| w2 | 4 | 75 | fs, typ, 10 uA | 79 | 2.3363 | 2.3574 | 2.3493 | -21.7 |

The drawn bias before this trim (MDR 2 units, RB 67 um) gave, in run
lo-chain-draft-2026-12-22 on the same chain, hot ends of -22.4 (tt), -33.1 (ss_hot), -36.2 (ff_cold), -10.8
(sf) and -43.5 MHz (fs) from the 27 C figure, and the fs part ended 45.5 MHz low at 85 C,
outside the window. Variant w1 is drawn.
