# lo-2026-12-22

`signoff run signoff/lo.toml` on the tree of the commit that adds the threshold-referenced
bias and the drift bench (bias F of run bias-study-2026-12-22, DAC reference and base as one
instance each, 6 ns settling, tune short form of 39 codes, carry bench on the 14 codes of the
major carries). aquit_lo has no layout yet, so signoff holds each row to the schematic as
ROW/schematic and the rows themselves stay in signoff/pending. The machine was otherwise
idle: 351 s wall and 2,609 CPU-seconds (43.5 CPU-minutes) on 8 cores, by `/usr/bin/time`
around the run.

Verdict: SIGNOFF FAIL before the pending list was updated for the new rows (skew/schematic
had no pending row); drc, lvs and pex pass on aquit_lo_stage, aquit_lo_buf, aquit_lo_tgate,
aquit_lo_inv and aquit_lo_dac (95,658 um2 with its 80-unit reference).

Signoff's spec/table.md of the run:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| frequency at code 0 | at most 2.25 | 2.0339 | GHz | ff_cold | 2.0339 | 2.0339 | met on the schematic |
| frequency at code 255 | at least 2.55 | 2.624 | GHz | ss_hot | 2.624 | 2.624 | met on the schematic |
| smallest step of the 256-code sweep | at least 0 | 1.7594 | MHz | ss_hot | 1.7594 | 3.7595 | met on the schematic |
| largest step of the 256-code sweep | at most 10 | 7.1674 | MHz | ff_cold | 6.4909 | 7.1674 | met on the schematic |
| lowest LO duty cycle over the sweep | at least 45 |  | % |  |  |  | not measured |
| highest LO duty cycle over the sweep | at most 55 |  | % |  |  |  | not measured |
| lowest LOB duty cycle over the sweep | at least 45 |  | % |  |  |  | not measured |
| highest LOB duty cycle over the sweep | at most 55 |  | % |  |  |  | not measured |
| largest LO-to-LOB skew, rising and falling edges, over the sweep | at most 10 |  | ps |  |  |  | not measured |
| LO at -20, 27 and 85 C with the code picked for 2.358 GHz at 27 C | at least 2.313, at most 2.403 | 2.3199 | GHz | fs | 2.3199 | 2.3687 | met on the schematic |
| LO at -20, 27 and 85 C with each sample's own code picked at 27 C | at least 2.313, at most 2.403 | 2.3184 | GHz | ff_cold sample 9 | 2.3184 | 2.3605 | met on the schematic |
| VDD current at the code for 2.36 GHz | at most 400 |  | uA |  |  |  | not measured |
| crossing-time frequency against the FFT of the same waveform | at most 5 |  | MHz |  |  |  | not measured |
| smallest step at the major carries, under mismatch | at least 0 | 2.7245 | MHz | ss_hot sample 4 | 2.7245 | 5.926 | met on the schematic |
| largest step at the major carries, under mismatch | at most 10 | 7.7804 | MHz | ff_cold sample 5 | 6.0657 | 7.7804 | met on the schematic |
| RMS period jitter, trnoise sized from .noise on a static stage | at most 1 |  | ps |  |  |  | not measured (stretch) |
| frequency change per volt of VDD at the code for 2.36 GHz | at most 1 |  | GHz/V |  |  |  | not measured (stretch) |
| EN rising to LO within 1 % of its final frequency | at most 100 |  | ns |  |  |  | not measured (stretch) |

Tune bench per corner, from benches/tune_post.py on each corner's run folder:

| corner | f at code 0 (GHz) | f at code 255 (GHz) | smallest step (MHz) | largest step (MHz) |
|---|---|---|---|---|
| tt | 1.8108 | 3.0625 | 2.86 (code 255) | 6.69 (code 1) |
| ss_hot | 1.6158 | 2.6240 | 1.76 (code 254) | 6.49 (code 1) |
| ff_cold | 2.0339 | 3.4911 | 3.76 (code 247) | 7.17 (code 2) |
| sf | 1.9997 | 3.2172 | 2.51 (code 254) | 6.96 (code 4) |
| fs | 1.6282 | 2.9029 | 3.21 (code 254) | 6.49 (code 2) |

Drift bench, each run's printed code and LO at -20, 27 and 85 C (GHz):

| run | code | -20 C | 27 C | 85 C |
|---|---|---|---|---|
| tt | 88 | 2.3390 | 2.3575 | 2.3440 |
| ss_hot (ss, wcs, 9.8 uA) | 140 | 2.3687 | 2.3577 | 2.3235 |
| ff_cold (ff, bcs, 10.2 uA) | 44 | 2.3370 | 2.3595 | 2.3341 |
| sf | 54 | 2.3359 | 2.3590 | 2.3599 |
| fs | 124 | 2.3534 | 2.3573 | 2.3199 |
| ff_cold sample 1 | 47 | 2.3284 | 2.3602 | 2.3475 |
| ff_cold sample 2 | 42 | 2.3228 | 2.3570 | 2.3471 |
| ff_cold sample 3 | 78 | 2.3348 | 2.3595 | 2.3320 |
| ff_cold sample 4 | 46 | 2.3264 | 2.3605 | 2.3528 |
| ff_cold sample 5 | 34 | 2.3374 | 2.3566 | 2.3268 |
| ff_cold sample 6 | 75 | 2.3300 | 2.3556 | 2.3333 |
| ff_cold sample 7 | 92 | 2.3281 | 2.3591 | 2.3422 |
| ff_cold sample 8 | 26 | 2.3399 | 2.3550 | 2.3188 |
| ff_cold sample 9 | 45 | 2.3184 | 2.3580 | 2.3587 |
| ff_cold sample 10 | 54 | 2.3213 | 2.3577 | 2.3510 |

The worst nominal part is fs at 85 C, 38.1 MHz below the target; the worst sample is ff_cold
sample 9 at -20 C, 39.6 MHz below it, 1.6 MHz past the plan's +/-38 MHz aim for the worst
sample and 5.4 MHz inside the row.

## CPU time

About 4.1 CPU-seconds a transient: 195 in the tune bench (39 codes at 5 corners), 280 in
the carry bench (14 codes, 20 samples) and 165 in the drift bench (15 runs of at most 9
trim transients and 2 held ones). An earlier run of the same day, with the 60-code short
form, the 28-code carry bench, 10 ns settling and the reference and base in groups of 8,
took 102 CPU-minutes on a loaded machine.

## The same tree under CI

`.ci/run` on a clean clone of the commit with an empty HOME, CI=true and a read-only copy
of shared/ beside it: exit 0, both configurations SIGNOFF OPEN, 397 tests passed and 2
expected misses. The CPU-minutes that the script printed (GNU time around each step, with
its children):

| step | CPU-minutes | minutes wall |
|---|---|---|
| venv | 0.3 | 0.3 |
| layout | 0.0 | 0.0 |
| pytest | 2.7 | 0.9 |
| signoff lo | 39.9 | 5.5 |
| signoff primitives | 12.6 | 1.8 |
| all timed steps | 55.5 | 8.4 |

The whole run is inside the plan's 100 CPU-minutes and lo inside its 50; primitives takes
2.6 CPU-minutes more than its share of 10, which the whole budget absorbs for now.
