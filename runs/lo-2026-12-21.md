# lo-2026-12-21

`signoff run signoff/lo.toml` on the tree of the commit that adds the oscillator core at
schematic level. aquit_lo has no layout yet, so signoff holds each row to the schematic as
ROW/schematic (the rows themselves stay open in signoff/pending). The tune rows use the
short form (60 codes); the carry rows run 10 samples at ss_hot and ff_cold. 9 minutes wall,
67 CPU-minutes, on 8 cores.

Verdict: SIGNOFF FAIL before the pending list was updated (every failure is a pending row
now); drc, lvs and pex pass on aquit_lo_stage, aquit_lo_buf, aquit_lo_tgate, aquit_lo_inv
and aquit_lo_dac.

Signoff's spec/table.md of the run:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| frequency at code 0 | at most 2.25 | 2.1551 | GHz | ff_cold | 2.1551 | 2.1551 | met on the schematic |
| frequency at code 255 | at least 2.55 | 2.8227 | GHz | ss_hot | 2.8227 | 2.8227 | met on the schematic |
| smallest step of the 256-code sweep | at least 0 | 1.4479 | MHz | ss_hot | 1.4479 | 3.9763 | met on the schematic |
| largest step of the 256-code sweep | at most 10 | 7.9122 | MHz | ff_cold | 7.4307 | 7.9122 | met on the schematic |
| lowest LO duty cycle over the sweep | at least 45 |  | % |  |  |  | not measured |
| highest LO duty cycle over the sweep | at most 55 |  | % |  |  |  | not measured |
| lowest LOB duty cycle over the sweep | at least 45 |  | % |  |  |  | not measured |
| highest LOB duty cycle over the sweep | at most 55 |  | % |  |  |  | not measured |
| VDD current at the code for 2.36 GHz | at most 400 |  | uA |  |  |  | not measured |
| crossing-time frequency against the FFT of the same waveform | at most 5 |  | MHz |  |  |  | not measured |
| smallest step at the major carries, under mismatch | at least 0 | 1.3129 | MHz | ss_hot sample 9 | 1.3129 | 4.281 | met on the schematic |
| largest step at the major carries, under mismatch | at most 10 | 8.4179 | MHz | ff_cold sample 6 | 7.1732 | 8.4179 | met on the schematic |
| RMS period jitter, trnoise sized from .noise on a static stage | at most 1 |  | ps |  |  |  | not measured (stretch) |
| frequency change per volt of VDD at the code for 2.36 GHz | at most 1 |  | GHz/V |  |  |  | not measured (stretch) |
| EN rising to LO within 1 % of its final frequency | at most 100 |  | ns |  |  |  | not measured (stretch) |

Tune bench per corner, from benches/tune_post.py on each corner's run folder:

| corner | f at code 0 (GHz) | f at code 255 (GHz) | smallest step (MHz) | largest step (MHz) |
|---|---|---|---|---|
| tt | 1.9705 | 3.2784 | 2.47 (code 253) | 7.66 (code 1) |
| ss_hot | 1.8665 | 2.8227 | 1.45 (code 254) | 7.46 (code 1) |
| ff_cold | 2.1551 | 3.7271 | 3.98 (code 248) | 7.91 (code 2) |
| sf | 2.0575 | 3.3303 | 2.46 (code 255) | 7.43 (code 1) |
| fs | 1.8954 | 3.2396 | 2.60 (code 255) | 7.83 (code 2) |

## First cut, same day

Before the sizing of the oscillator notes (stage sources 1 / 2 um, masters 0.32 / 0.13 um,
equal 1 um steering switches, taps merged into one instance each, settling 5 ns, LO itself
measured), `signoff sim signoff/lo.toml tune_short --schematic` on an uncommitted tree gave:

| corner | f at code 0 (GHz) | f at code 255 (GHz) | smallest step (MHz) | largest step (MHz) |
|---|---|---|---|---|
| tt | 2.083 | 2.870 | 1.62 | 5.59 |
| ss_hot | 1.842 | 2.408 | -2.08 | 4.40 |
| ff_cold | 2.340 | 3.369 | 1.80 | 6.93 |
| sf | 2.080 | 2.882 | 1.51 | 5.68 |
| fs | LO did not reach VDD/2 at code 111 (stand-in output chain) | | | |
