# drift-study-2026-12-22

`benches/drift_study.py` on the aquit_lo schematic of run lo-2026-12-22, outside CI, at
corners and samples that the lo configuration does not hold. Each drift run picks the code
for 2.358 GHz at 27 C with the successive-approximation routine and holds it at -20 and
85 C; samples 1 to 10 use the mismatch libraries with seeds 1 to 10, as signoff does. Three
runs at a time, one thread each. The tables are the command's own output.

## ff with wcs resistors (design review R3-1)

`.venv/bin/python benches/drift_study.py drift --process ff --res wcs --iref 10.2e-6 --samples 10`
(182 s wall, 464 CPU-seconds)

ff, wcs resistors, IREF 10.2 uA, 1.2 V, code picked for 2.358 GHz at 27 C

| sample | code | -20 C (GHz) | 27 C (GHz) | 85 C (GHz) | worst from target (MHz) |
|---|---|---|---|---|---|
| 1 | 88 | 2.3221 | 2.3593 | 2.3554 | -35.9 |
| 2 | 83 | 2.3179 | 2.3573 | 2.3559 | -40.1 |
| 3 | 125 | 2.3259 | 2.3566 | 2.3392 | -32.1 |
| 4 | 87 | 2.3169 | 2.3559 | 2.3567 | -41.1 |
| 5 | 73 | 2.3306 | 2.3552 | 2.3344 | -27.4 |
| 6 | 122 | 2.3268 | 2.3581 | 2.3452 | -31.2 |
| 7 | 142 | 2.3228 | 2.3596 | 2.3525 | -35.2 |
| 8 | 64 | 2.3361 | 2.3565 | 2.3289 | -29.1 |
| 9 | 86 | 2.3111 | 2.3559 | 2.3653 | -46.9 |
| 10 | 97 | 2.3146 | 2.3563 | 2.3585 | -43.4 |

codes 64 to 142; worst -46.9 MHz from the target

Sample 9 lands 1.9 MHz below the window at -20 C: a listed miss of the crossing study.

## Trim codes at tt, ss and sf (design review R3-5)

`.venv/bin/python benches/drift_study.py drift --process tt --samples 10`

tt, typ resistors, IREF 10 uA, 1.2 V, code picked for 2.358 GHz at 27 C

| sample | code | -20 C (GHz) | 27 C (GHz) | 85 C (GHz) | worst from target (MHz) |
|---|---|---|---|---|---|
| 1 | 91 | 2.3297 | 2.3568 | 2.3548 | -28.3 |
| 2 | 89 | 2.3295 | 2.3564 | 2.3534 | -28.4 |
| 3 | 123 | 2.3375 | 2.3585 | 2.3451 | -20.5 |
| 4 | 94 | 2.3297 | 2.3557 | 2.3534 | -28.3 |
| 5 | 77 | 2.3427 | 2.3590 | 2.3428 | -15.3 |
| 6 | 122 | 2.3382 | 2.3584 | 2.3464 | -19.9 |
| 7 | 139 | 2.3309 | 2.3595 | 2.3564 | -27.1 |
| 8 | 69 | 2.3429 | 2.3555 | 2.3337 | -24.3 |
| 9 | 93 | 2.3279 | 2.3583 | 2.3624 | -30.1 |
| 10 | 101 | 2.3301 | 2.3588 | 2.3588 | -27.9 |

codes 69 to 139; worst -30.1 MHz from the target

`.venv/bin/python benches/drift_study.py drift --process ss --res wcs --iref 9.8e-6 --samples 10`

ss, wcs resistors, IREF 9.8 uA, 1.2 V, code picked for 2.358 GHz at 27 C

| sample | code | -20 C (GHz) | 27 C (GHz) | 85 C (GHz) | worst from target (MHz) |
|---|---|---|---|---|---|
| 1 | 143 | 2.3650 | 2.3589 | 2.3316 | -26.4 |
| 2 | 144 | 2.3647 | 2.3593 | 2.3317 | -26.3 |
| 3 | 185 | 2.3641 | 2.3576 | 2.3273 | -30.7 |
| 4 | 149 | 2.3671 | 2.3584 | 2.3285 | -29.5 |
| 5 | 129 | 2.3713 | 2.3596 | 2.3245 | -33.5 |
| 6 | 177 | 2.3690 | 2.3593 | 2.3263 | -31.7 |
| 7 | 190 | 2.3637 | 2.3582 | 2.3302 | -27.8 |
| 8 | 127 | 2.3714 | 2.3595 | 2.3230 | -35.0 |
| 9 | 141 | 2.3665 | 2.3592 | 2.3318 | -26.2 |
| 10 | 154 | 2.3640 | 2.3590 | 2.3327 | -25.3 |

codes 127 to 190; worst -35.0 MHz from the target

`.venv/bin/python benches/drift_study.py drift --process sf --samples 10`

sf, typ resistors, IREF 10 uA, 1.2 V, code picked for 2.358 GHz at 27 C

| sample | code | -20 C (GHz) | 27 C (GHz) | 85 C (GHz) | worst from target (MHz) |
|---|---|---|---|---|---|
| 1 | 57 | 2.3257 | 2.3569 | 2.3682 | -32.3 |
| 2 | 55 | 2.3267 | 2.3580 | 2.3694 | -31.3 |
| 3 | 86 | 2.3352 | 2.3607 | 2.3607 | -22.8 |
| 4 | 59 | 2.3272 | 2.3580 | 2.3702 | -30.8 |
| 5 | 44 | 2.3367 | 2.3578 | 2.3558 | -21.3 |
| 6 | 83 | 2.3307 | 2.3561 | 2.3595 | -27.3 |
| 7 | 98 | 2.3256 | 2.3591 | 2.3714 | -32.4 |
| 8 | 38 | 2.3406 | 2.3577 | 2.3495 | -17.4 |
| 9 | 57 | 2.3232 | 2.3593 | 2.3798 | -34.8 |
| 10 | 65 | 2.3237 | 2.3575 | 2.3725 | -34.3 |

codes 38 to 98; worst -34.8 MHz from the target

## Range at the true temperature ends

`.venv/bin/python benches/drift_study.py code --process P --res R --iref I --temp T --code C`

| ff, bcs resistors, IREF 10.2 uA, 1.2 V | 85 C | code 0 | sample 0 | 2.0566 GHz |
| ff, typ resistors, IREF 10 uA, 1.2 V | 85 C | code 0 | sample 0 | 1.9509 GHz |
| ss, wcs resistors, IREF 9.8 uA, 1.2 V | -20 C | code 255 | sample 0 | 2.6883 GHz |
| ss, typ resistors, IREF 10 uA, 1.2 V | -20 C | code 255 | sample 0 | 2.7624 GHz |

## MSB tap halved

The same command at ss, wcs, 9.8 uA, 85 C, code 255, first on the schematic netlist and then
with `--netlist` on a copy of it without the instances XU7_8 to XU7_15 of aquit_lo_dac (64
of the MSB tap's 128 units left):

| ss, wcs resistors, IREF 9.8 uA, 1.2 V | 85 C | code 255 | sample 0 | 2.6240 GHz |
| ss, wcs resistors, IREF 9.8 uA, 1.2 V | 85 C | code 255 | sample 0 | 2.4806 GHz |

## The committed script against the bias study

Variant A of run bias-study-2026-12-22, nominal, at ff with bcs resistors:

`.venv/bin/python benches/drift_study.py drift --process ff --res bcs --iref 10.2e-6 --set "XMIR=w=1u l=2u ng=1 m=25" --set "XMDR=w=1u l=2u ng=1 m=2" --set "XMB1=w=1u l=2u ng=1 m=1" --set "XMMP=w=1.44u l=0.25u ng=1 m=1"`

ff, bcs resistors, IREF 10.2 uA, 1.2 V, XMIR w=1u l=2u ng=1 m=25, XMDR w=1u l=2u ng=1 m=2, XMB1 w=1u l=2u ng=1 m=1, XMMP w=1.44u l=0.25u ng=1 m=1, code picked for 2.358 GHz at 27 C

| sample | code | -20 C (GHz) | 27 C (GHz) | 85 C (GHz) | worst from target (MHz) |
|---|---|---|---|---|---|
| nominal | 35 | 2.3275 | 2.3584 | 2.3485 | -30.5 |

codes 35 to 35; worst -30.5 MHz from the target

The study's scratch driver gave code 35 and 2.3274 / 2.3583 / 2.3482 GHz for the same
variant. The netlist here has the reference and the base as one instance each and 6 ns of
settling, which accounts for the 0.1 to 0.3 MHz.
