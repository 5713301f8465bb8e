# lo-cuts-2026-12-22

`signoff run signoff/lo.toml` on the tree of the commit that switches unused DAC taps off
and halves the PMOS master copy (section Current cuts of the oscillator notes), run in a
second work tree of the repository while other runs shared the machine: 761 s wall and
2,704 CPU-seconds (45.1 CPU-minutes). Verdict SIGNOFF OPEN; drc, lvs and pex pass on the
five laid-out cells, which the cuts do not touch.

Signoff's spec/table.md, the rows that have figures:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| frequency at code 0 | at most 2.25 | 2.0455 | GHz | ff_cold | 2.0455 | 2.0455 | met on the schematic |
| frequency at code 255 | at least 2.55 | 2.6147 | GHz | ss_hot | 2.6147 | 2.6147 | met on the schematic |
| smallest step of the 256-code sweep | at least 0 | 1.9156 | MHz | ss_hot | 1.9156 | 4.0262 | met on the schematic |
| largest step of the 256-code sweep | at most 10 | 7.1369 | MHz | ff_cold | 6.4537 | 7.1369 | met on the schematic |
| LO at -20, 27 and 85 C with the code picked for 2.358 GHz at 27 C | at least 2.313, at most 2.403 | 2.3251 | GHz | fs | 2.3251 | 2.3661 | met on the schematic |
| LO at -20, 27 and 85 C with each sample's own code picked at 27 C | at least 2.313, at most 2.403 | 2.3249 | GHz | ff_cold sample 7 | 2.3249 | 2.361 | met on the schematic |
| smallest step at the major carries, under mismatch | at least 0 | 2.8606 | MHz | ss_hot sample 6 | 2.8606 | 5.9067 | met on the schematic |
| largest step at the major carries, under mismatch | at most 10 | 7.7597 | MHz | ff_cold sample 1 | 6.1626 | 7.7597 | met on the schematic |

Tune bench per corner:

| corner | f at code 0 (GHz) | f at code 255 (GHz) | smallest step (MHz) | largest step (MHz) |
|---|---|---|---|---|
| tt | 1.8101 | 3.0611 | 2.88 (code 255) | 6.68 (code 1) |
| ss_hot | 1.6036 | 2.6147 | 1.92 (code 254) | 6.45 (code 1) |
| ff_cold | 2.0455 | 3.4997 | 4.03 (code 255) | 7.14 (code 1) |
| sf | 1.9854 | 3.2064 | 2.53 (code 254) | 6.98 (code 1) |
| fs | 1.6381 | 2.9094 | 3.19 (code 255) | 6.46 (code 1) |

Drift bench, each run's code and LO at -20, 27 and 85 C (GHz):

| run | code | -20 C | 27 C | 85 C |
|---|---|---|---|---|
| tt | 88 | 2.3357 | 2.3560 | 2.3455 |
| ss_hot (ss, wcs, 9.8 uA) | 145 | 2.3661 | 2.3598 | 2.3301 |
| ff_cold (ff, bcs, 10.2 uA) | 42 | 2.3341 | 2.3578 | 2.3382 |
| sf | 56 | 2.3327 | 2.3576 | 2.3615 |
| fs | 123 | 2.3539 | 2.3596 | 2.3251 |
| ff_cold sample 1 | 59 | 2.3289 | 2.3590 | 2.3440 |
| ff_cold sample 2 | 59 | 2.3281 | 2.3566 | 2.3413 |
| ff_cold sample 3 | 75 | 2.3360 | 2.3586 | 2.3340 |
| ff_cold sample 4 | 68 | 2.3317 | 2.3598 | 2.3436 |
| ff_cold sample 5 | 34 | 2.3384 | 2.3610 | 2.3406 |
| ff_cold sample 6 | 56 | 2.3255 | 2.3596 | 2.3562 |
| ff_cold sample 7 | 95 | 2.3249 | 2.3591 | 2.3477 |
| ff_cold sample 8 | 22 | 2.3483 | 2.3589 | 2.3259 |
| ff_cold sample 9 | 73 | 2.3274 | 2.3592 | 2.3459 |
| ff_cold sample 10 | 60 | 2.3300 | 2.3588 | 2.3451 |

The worst nominal part is fs at 85 C, 32.9 MHz below 2.358 GHz, and the worst sample is
ff_cold sample 7 at -20 C, 33.1 MHz below it. Removing the dump diode changes the order in
which the seeds draw, so these samples are other parts than those of run lo-2026-12-22.
