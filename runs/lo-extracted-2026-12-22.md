# lo-extracted-2026-12-22

`.ci/run` on a clean clone of commit 1eae26d, with an empty HOME, pinned to two cores of this
machine (`taskset -c 0,1`); no ../shared beside the clone, so signoff's lock check was N/A.
Every lo row runs on aquit_lo as laid out by `aquit/lo.py`: Magic's extraction through
`signoff extract`, with parallel units merged by `aquit/merge.py` (857 devices as 226
instances). Exit 0; lo and primitives both SIGNOFF OPEN, every failing item a row of
signoff/pending.

| step | CPU-minutes | minutes |
|---|---|---|
| venv, layout, extracted | 0.7 | 0.7 |
| pytest | 13.3 | 7.9 |
| signoff run lo | 55.8 | 28.1 |
| signoff run primitives | 18.8 | 9.6 |
| all | 88.6 | 46.2 |

DRC, LVS and extraction pass for the eight cells of lo (aquit_lo, aquit_lo_stage_en and
aquit_lo_out among them) and the seven of primitives (aquit_rppd among them).

signoff's table of the lo run (spec/table.md):

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| frequency at code 0 | at most 2.25 | 0.66797 | GHz | ff_cold | 0.66797 | 0.66797 | met |
| frequency at code 255 | at least 2.55 | 0.87574 | GHz | ss_hot | 0.87574 | 0.87574 | missed |
| smallest step of the 256-code sweep | at least 0 | 0.48128 | MHz | ss_hot | 0.48128 | 1.1728 | met |
| largest step of the 256-code sweep | at most 10 | 3.3878 | MHz | ff_cold | 2.5605 | 3.3878 | met |
| lowest LO duty cycle over the sweep | at least 45 | 41.527 | % | ff_cold | 41.527 | 46.706 | missed |
| highest LO duty cycle over the sweep | at most 55 | 49.534 | % | ss_hot | 45.794 | 49.534 | met |
| lowest LOB duty cycle over the sweep | at least 45 | 47.513 | % | ss_hot | 47.513 | 51.678 | met |
| highest LOB duty cycle over the sweep | at most 55 | 57.205 | % | ff_cold | 50.074 | 57.205 | missed |
| largest LO-to-LOB skew, rising and falling edges, over the sweep | at most 10 | 62.469 | ps | ss_hot | 32.635 | 62.469 | missed |
| lowest LO or LOB duty cycle at codes 0 and 255, under mismatch | at least 45 |  | % |  |  |  | not measured |
| highest LO or LOB duty cycle at codes 0 and 255, under mismatch | at most 55 |  | % |  |  |  | not measured |
| largest LO-to-LOB skew, rising and falling edges, at codes 0 and 255, under mismatch | at most 10 |  | ps |  |  |  | not measured |
| LO at -20, 27 and 85 C with the code picked for 2.358 GHz at 27 C | at least 2.313, at most 2.403 | 0.87781 | GHz | ss_hot | 0.87781 | 1.2655 | missed |
| LO at -20, 27 and 85 C with each sample's own code picked at 27 C | at least 2.313, at most 2.403 | 1.1898 | GHz | ff_cold sample 5 | 1.1898 | 1.2996 | missed |
| VDD current at the code for 2.36 GHz | at most 400 |  | uA |  |  |  | not measured |
| crossing-time frequency against the FFT of the same waveform | at most 5 |  | MHz |  |  |  | not measured |
| smallest step at the major carries, nominal | at least 0 | 1.7473 | MHz | tt | 1.7473 | 1.7473 | met |
| smallest step at the major carries, under mismatch | at least 0 | 0.86933 | MHz | ss_hot sample 10 | 0.86933 | 3.0237 | met |
| largest step at the major carries, under mismatch | at most 10 | 3.5398 | MHz | ff_cold sample 10 | 2.4883 | 3.5398 | met |
| RMS period jitter, trnoise sized from .noise on a static stage | at most 1 |  | ps |  |  |  | not measured (stretch) |
| frequency change per volt of VDD at the code for 2.36 GHz | at most 1 |  | GHz/V |  |  |  | not measured (stretch) |
| EN rising to LO within 1 % of its final frequency | at most 100 |  | ns |  |  |  | not measured (stretch) |

Drift bench: code 255 at every corner, LO in GHz at -20 / 27 / 85 C: tt 1.0688 / 1.0646 /
1.0492, ss_hot 0.9000 / 0.8913 / 0.8778, ff_cold 1.2655 / 1.2570 / 1.2277, sf 1.1094 / 1.1048 /
1.0900, fs 1.0300 / 1.0229 / 1.0036. The ten ff_cold samples all held code 255 (1.1898 to
1.2996 GHz). The power, pushing and startup benches stopped at their trim (code 255 gives
1.0667 GHz at tt, against 2.36 GHz), and the jitter bench stopped before its trim because it
finds the stages by the schematic's hierarchy, which the flat extraction lacks.

An earlier run of the same configuration on commit be4d06b, also pinned to two cores but with
other jobs on the machine, took 73.4 CPU-minutes for lo and was stopped by CI's 55 minutes in
the primitives run; the power bench's top-first check, the jitter bench's early read of the
ring and the 40 ps probes came after it.
