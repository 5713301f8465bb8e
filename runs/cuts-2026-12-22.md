# cuts-2026-12-22

The current cuts of the oscillator notes (section Current cuts), on the aquit_lo schematic,
outside CI.

## Supply current by part

`.venv/bin/python benches/current_split.py --code 88 --corner tt`, before the cuts (run
bias-checks-2026-12-22) and after both (this run). Code 88 is the tt code for 2.358 GHz
both times (run lo-cuts-2026-12-22). IREF comes from its own source; the chain is still the
stand-in.

| part | before (uA) | after (uA) | saving (uA) |
|---|---|---|---|
| ring | 100.3 | 100.3 | 0 |
| masters | 26.5 | 13.0 | 13.5 |
| DAC | 53.7 | 36.1 | 17.6 |
| bias | 0.9 | 0.9 | 0 |
| ring, masters, DAC and bias | 181.4 | 150.2 | 31.2 |
| all, EN low | 81.0 | 50.0 | 31.0 |

The command's output after the cuts:

| part | lines | EN high, mean over 10 periods (uA) | EN low, op (uA) |
|---|---|---|---|
| ring | 5 | 100.2553 | 0.0003 |
| masters | 3 | 12.9941 | 12.9934 |
| dac | 1 | 36.0876 | 36.0876 |
| bias | 8 | 0.9116 | 0.9116 |
| chain | 3 | 150.8742 | 0.0002 |
| code | 32 | 0.0004 | 0.0004 |
| sum of parts | | 301.1231 | 49.9935 |
| -i(Vsup) | | 301.1231 | 49.9935 |
| sum against -i(Vsup) | | +1.45e-10 % | -5.10e-09 % |


## Trimming the PMOS master copy back

`.venv/bin/python benches/drift_study.py code` at the three plan points, with the NMOS copy
XMMC at 0.36 / 0.25 um (half of the master) and the PMOS master XMMP at the width given
(GHz; the first line is the tree with the taps already switched off and both at full size):

| XMMC, XMMP (um) | tt, 27 C, code 88 | ss, wcs, 85 C, code 255 | ff, bcs, -20 C, code 0 |
|---|---|---|---|
| 0.72, 1.6 | 2.3554 | 2.6240 | 2.0301 |
| 0.36, 0.8 | 2.3424 | 2.6007 | 2.0319 |
| 0.36, 0.76 (drawn) | 2.3560 | 2.6147 | 2.0455 |
| 0.36, 0.72 | 2.3697 | 2.6287 | 2.0591 |

At half width the NMOS copy carries a little less than half of the master's current, so the
PMOS stage current fell and tt lost 13 MHz; 0.76 um restores tt.

## DAC settling after a code step

`.venv/bin/python benches/code_step.py --netlist N`, EN low, the code switching with a 100 ps
edge 1 us after an operating point, 40 us runs, reltol 1e-5, time step capped at 10 ns. The
settling time is from the step until the DAC current (the NMOS master's) stays within half
an LSB of its final value, which is checked against an operating point at the end code.
With the taps dumped (the tree before the cuts, 184 CPU-seconds) every case settles within
0.68 us (0 to 255 at ss_hot). With the taps switched off (the netlist of run
lo-cuts-2026-12-22, 183 CPU-seconds):

| corner | step | LSB (nA) | step (LSB) | DAC current, end of run (uA) | end - op (LSB) | settled to 1/2 LSB (us) | settled to 1 % (us) | CPU (s) |
|---|---|---|---|---|---|---|---|---|
| tt | 127 to 128 | 104.93 | +0.999 | 31.8570 | -0.001 | 0.342 | 0.031 | 7.5 |
| tt | 128 to 127 | 104.93 | -0.999 | 31.7523 | -0.000 | 0.035 | 0.031 | 8.4 |
| tt | 0 to 255 | 104.93 | +255.000 | 45.1921 | -0.000 | 11.273 | 7.073 | 8.7 |
| tt | 255 to 0 | 104.93 | -255.000 | 18.4345 | +0.000 | 11.332 | 8.382 | 7.2 |
| tt | 87 to 88 | 104.93 | +0.999 | 27.6605 | -0.001 | 0.016 | 0.009 | 7.0 |
| ss_hot | 127 to 128 | 96.23 | +0.998 | 29.2617 | +0.001 | 0.671 | 0.042 | 7.4 |
| ss_hot | 128 to 127 | 96.23 | -0.998 | 29.1657 | +0.000 | 0.047 | 0.041 | 7.2 |
| ss_hot | 0 to 255 | 96.23 | +255.000 | 41.4816 | +0.000 | 12.735 | 7.982 | 6.9 |
| ss_hot | 255 to 0 | 96.23 | -255.000 | 16.9430 | -0.000 | 12.766 | 9.432 | 7.6 |
| ss_hot | 87 to 88 | 96.23 | +1.000 | 25.4122 | +0.000 | 0.020 | 0.012 | 6.9 |
| ff_cold | 127 to 128 | 111.71 | +0.998 | 33.8717 | -0.000 | 0.153 | 0.024 | 7.2 |
| ff_cold | 128 to 127 | 111.71 | -0.998 | 33.7601 | -0.000 | 0.027 | 0.023 | 6.9 |
| ff_cold | 0 to 255 | 111.71 | +255.000 | 48.0765 | -0.000 | 10.278 | 6.453 | 7.4 |
| ff_cold | 255 to 0 | 111.71 | -255.000 | 19.5898 | -0.000 | 10.332 | 7.651 | 7.1 |
| ff_cold | 87 to 88 | 111.71 | +0.999 | 29.4050 | +0.001 | 0.013 | 0.008 | 7.5 |
| sf | 127 to 128 | 113.39 | +0.999 | 34.3999 | +0.000 | 0.545 | 0.033 | 7.2 |
| sf | 128 to 127 | 113.39 | -0.999 | 34.2866 | -0.000 | 0.037 | 0.033 | 7.6 |
| sf | 0 to 255 | 113.39 | +255.000 | 48.8141 | +0.001 | 10.949 | 6.870 | 6.9 |
| sf | 255 to 0 | 113.39 | -255.000 | 19.8988 | +0.000 | 10.982 | 8.123 | 7.1 |
| sf | 87 to 88 | 113.39 | +0.999 | 29.8653 | +0.000 | 0.016 | 0.010 | 8.1 |
| fs | 127 to 128 | 96.90 | +0.997 | 29.4364 | -0.000 | 0.169 | 0.030 | 7.1 |
| fs | 128 to 127 | 96.90 | -0.997 | 29.3398 | +0.000 | 0.034 | 0.029 | 7.7 |
| fs | 0 to 255 | 96.90 | +255.000 | 41.7477 | -0.001 | 11.615 | 7.286 | 6.9 |
| fs | 255 to 0 | 96.90 | -255.000 | 17.0392 | +0.001 | 11.697 | 8.650 | 7.1 |
| fs | 87 to 88 | 96.90 | +0.999 | 25.5611 | +0.001 | 0.016 | 0.009 | 6.9 |

A tap that turns on starts with its units at no drain-source voltage. On a full-scale step
at tt the gate line VG moved by 44 mV (0.2 mV with dumped taps) and was still 1.3 mV off
9 us later, read from one probe of VG; the reference restores it slowly.
Full-scale steps take up to 12.8 us (ss_hot), the MSB carry up to 0.67 us and one LSB about
20 ns. The calibration must wait for this after each trial code.

## Units at half current (not drawn)

The third cut of the plan, DAC units at about 0.05 uA (a 160-unit reference) with the NMOS
master halved to 0.36 / 0.25 um so that the stage current stays, was run with
`benches/drift_study.py --references 160 --set "XMMN=w=0.36u l=0.25u ng=1 m=1"` on the tree
with the taps switched off and the PMOS copy halved (ss with wcs resistors and 9.8 uA, ff with
bcs and 10.2 uA, the others typical at 10 uA):

| corner | code | LO at -20 / 27 / 85 C (GHz) | worst from 2.358 GHz (MHz) |
|---|---|---|---|
| tt | 82 | 2.3497 / 2.3554 / 2.3302 | -27.8 |
| ss | 121 | 2.3774 / 2.3570 / 2.3117 | -46.3 |
| ff | 50 | 2.3408 / 2.3552 / 2.3293 | -28.7 |
| sf | 44 | 2.3501 / 2.3591 / 2.3474 | -10.6 |
| fs | 125 | 2.3688 / 2.3603 / 2.3116 | -46.4 |

Over ten samples at ff with bcs resistors the codes ran from 0 to 96 and sample 5 was
pinned at code 0, 51 MHz above the target at 27 C. Code 0 at ff_cold gave 1.998 GHz and
code 255 at ss_hot 2.659 GHz. The hot end at ss and fs leaves the window and one part
cannot be trimmed, so this cut is not drawn.

## Power-up after the cuts

`.venv/bin/python benches/powerup.py`, exit 0, 114 CPU-seconds, as in run bias-checks-2026-12-22.

| corner | code | DAC current, end of run (uA) | at op (uA) | end / op - 1 (ppm) | settled to 1 % (us) | within 20 us | CPU (s) |
|---|---|---|---|---|---|---|---|
| tt | 0 | 18.4344 | 18.4344 | -0.26 | 15.27 | yes | 7.1 |
| tt | 128 | 31.8571 | 31.8571 | -0.53 | 14.12 | yes | 7.3 |
| tt | 255 | 45.1921 | 45.1922 | -0.19 | 12.98 | yes | 7.4 |
| ss_hot | 0 | 16.9430 | 16.9430 | -0.67 | 17.18 | yes | 7.4 |
| ss_hot | 128 | 29.2617 | 29.2617 | +0.29 | 15.89 | yes | 6.9 |
| ss_hot | 255 | 41.4815 | 41.4815 | +0.052 | 14.62 | yes | 8.5 |
| ff_cold | 0 | 19.5899 | 19.5899 | -0.37 | 13.88 | yes | 7.5 |
| ff_cold | 128 | 33.8717 | 33.8717 | -0.74 | 12.83 | yes | 7.4 |
| ff_cold | 255 | 48.0765 | 48.0765 | +0.46 | 11.79 | yes | 8.7 |
| sf | 0 | 19.8987 | 19.8987 | -0.64 | 14.70 | yes | 8.2 |
| sf | 128 | 34.3999 | 34.3999 | -0.22 | 13.60 | yes | 9.5 |
| sf | 255 | 48.8139 | 48.8140 | -0.47 | 12.50 | yes | 6.9 |
| fs | 0 | 17.0391 | 17.0391 | -0.12 | 15.87 | yes | 6.7 |
| fs | 128 | 29.4364 | 29.4364 | -0.2 | 14.68 | yes | 7.5 |
| fs | 255 | 41.7478 | 41.7478 | +0.014 | 13.51 | yes | 7.0 |

## Headroom after the cuts

`.venv/bin/python benches/headroom.py`, exit 0. The dump diode is gone, and the units of switched-off taps carry no current, so they are not judged (34 devices at code 0).

46 devices, limit 50 mV
| process | temp (C) | code | least margin (mV) | device | below limit | not judged |
|---|---|---|---|---|---|---|
| ss | -20 | 0 | 54.6 | XM2 | 0 | 34 |
| ss | -20 | 255 | 54.5 | XM2 | 0 | 0 |
| ss | 85 | 0 | 139.0 | XM2 | 0 | 34 |
| ss | 85 | 255 | 88.8 | XMMC | 0 | 0 |
| ff | -20 | 0 | 162.8 | XMIR | 0 | 34 |
| ff | -20 | 255 | 162.8 | XMIR | 0 | 0 |
| ff | 85 | 0 | 65.7 | XMIR | 0 | 34 |
| ff | 85 | 255 | 65.7 | XMIR | 0 | 0 |
headroom.min_margin_mv = 54.5
