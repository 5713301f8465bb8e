# drift-study-cuts-2026-12-22

The runs of drift-study-2026-12-22 repeated with `benches/drift_study.py` on the schematic of
run lo-cuts-2026-12-22 (unused taps switched off, PMOS master copy at half current), outside
CI, three runs at a time, two commands at once. Removing the dump diode changes the order in
which the seeds draw, so sample N here is another part than sample N before the cuts.

## ff with wcs resistors (design review R3-1)

`.venv/bin/python benches/drift_study.py drift --process ff --res wcs --iref 10.2e-6 --samples 10`

ff, wcs resistors, IREF 10.2 uA, 1.2 V, code picked for 2.358 GHz at 27 C

| sample | code | -20 C (GHz) | 27 C (GHz) | 85 C (GHz) | worst from target (MHz) |
|---|---|---|---|---|---|
| 1 | 102 | 2.3208 | 2.3568 | 2.3516 | -37.2 |
| 2 | 103 | 2.3244 | 2.3587 | 2.3528 | -33.6 |
| 3 | 121 | 2.3269 | 2.3559 | 2.3420 | -31.1 |
| 4 | 113 | 2.3254 | 2.3594 | 2.3527 | -32.6 |
| 5 | 72 | 2.3273 | 2.3555 | 2.3445 | -30.7 |
| 6 | 99 | 2.3203 | 2.3599 | 2.3653 | -37.7 |
| 7 | 145 | 2.3179 | 2.3582 | 2.3569 | -40.1 |
| 8 | 58 | 2.3392 | 2.3556 | 2.3318 | -26.2 |
| 9 | 119 | 2.3205 | 2.3585 | 2.3550 | -37.5 |
| 10 | 104 | 2.3248 | 2.3595 | 2.3554 | -33.2 |

codes 58 to 145; worst -40.1 MHz from the target

## Trim codes at tt, ss and sf (design review R3-5)

`.venv/bin/python benches/drift_study.py drift --process tt --samples 10`

tt, typ resistors, IREF 10 uA, 1.2 V, code picked for 2.358 GHz at 27 C

| sample | code | -20 C (GHz) | 27 C (GHz) | 85 C (GHz) | worst from target (MHz) |
|---|---|---|---|---|---|
| 1 | 104 | 2.3257 | 2.3560 | 2.3554 | -32.3 |
| 2 | 107 | 2.3323 | 2.3575 | 2.3514 | -25.7 |
| 3 | 121 | 2.3373 | 2.3589 | 2.3479 | -20.8 |
| 4 | 116 | 2.3320 | 2.3568 | 2.3501 | -26.0 |
| 5 | 79 | 2.3365 | 2.3559 | 2.3448 | -21.5 |
| 6 | 104 | 2.3279 | 2.3555 | 2.3564 | -30.1 |
| 7 | 146 | 2.3282 | 2.3589 | 2.3579 | -29.8 |
| 8 | 68 | 2.3525 | 2.3599 | 2.3349 | -23.1 |
| 9 | 122 | 2.3330 | 2.3605 | 2.3550 | -25.0 |
| 10 | 107 | 2.3332 | 2.3584 | 2.3532 | -24.8 |

codes 68 to 146; worst -32.3 MHz from the target

`.venv/bin/python benches/drift_study.py drift --process ss --res wcs --iref 9.8e-6 --samples 10`

ss, wcs resistors, IREF 9.8 uA, 1.2 V, code picked for 2.358 GHz at 27 C

| sample | code | -20 C (GHz) | 27 C (GHz) | 85 C (GHz) | worst from target (MHz) |
|---|---|---|---|---|---|
| 1 | 161 | 2.3567 | 2.3594 | 2.3390 | -19.0 |
| 2 | 164 | 2.3615 | 2.3586 | 2.3320 | -26.0 |
| 3 | 174 | 2.3659 | 2.3591 | 2.3287 | -29.3 |
| 4 | 179 | 2.3611 | 2.3587 | 2.3330 | -25.0 |
| 5 | 133 | 2.3655 | 2.3576 | 2.3266 | -31.4 |
| 6 | 158 | 2.3645 | 2.3590 | 2.3329 | -25.1 |
| 7 | 211 | 2.3557 | 2.3583 | 2.3373 | -20.7 |
| 8 | 118 | 2.3766 | 2.3574 | 2.3137 | -44.3 |
| 9 | 193 | 2.3551 | 2.3595 | 2.3399 | -18.1 |
| 10 | 162 | 2.3626 | 2.3593 | 2.3329 | -25.1 |

codes 118 to 211; worst -44.3 MHz from the target

Sample 8, the one with the lowest code, ends 44.3 MHz low at 85 C, 0.7 MHz inside the
window.

`.venv/bin/python benches/drift_study.py drift --process sf --samples 10`

sf, typ resistors, IREF 10 uA, 1.2 V, code picked for 2.358 GHz at 27 C

| sample | code | -20 C (GHz) | 27 C (GHz) | 85 C (GHz) | worst from target (MHz) |
|---|---|---|---|---|---|
| 1 | 71 | 2.3221 | 2.3574 | 2.3711 | -35.9 |
| 2 | 72 | 2.3294 | 2.3594 | 2.3682 | -28.6 |
| 3 | 84 | 2.3337 | 2.3605 | 2.3652 | -24.3 |
| 4 | 81 | 2.3272 | 2.3568 | 2.3646 | -30.8 |
| 5 | 48 | 2.3366 | 2.3605 | 2.3637 | -21.4 |
| 6 | 69 | 2.3241 | 2.3562 | 2.3718 | -33.9 |
| 7 | 108 | 2.3225 | 2.3580 | 2.3713 | -35.5 |
| 8 | 35 | 2.3431 | 2.3566 | 2.3492 | -14.9 |
| 9 | 87 | 2.3237 | 2.3562 | 2.3647 | -34.3 |
| 10 | 72 | 2.3287 | 2.3588 | 2.3690 | -29.3 |

codes 35 to 108; worst -35.9 MHz from the target

## Range at the true temperature ends

`.venv/bin/python benches/drift_study.py code --process P --res R --iref I --temp T --code C`

| ff, bcs resistors, IREF 10.2 uA, 1.2 V | 85 C | code 0 | sample 0 | 2.0740 GHz |
| ss, wcs resistors, IREF 9.8 uA, 1.2 V | -20 C | code 255 | sample 0 | 2.6697 GHz |
