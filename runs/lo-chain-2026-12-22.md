# lo-chain-2026-12-22

`signoff run signoff/lo.toml` on the schematic with the drawn phase-splitter chain (LO from the
gate and I3, LOB from I2A and I2), a DAC reference of 62 units and the IREF share raised (MDR 3
units, RB 0.5 x 70.8 um). Verdict SIGNOFF OPEN: DRC, LVS and extraction of the library cells
pass, and every failing spec item is a row of signoff/pending. GNU time: 3084 s user and 21 s
system (51.7 CPU-minutes), 502 s wall on a machine shared with other runs.

signoff's table (spec/table.md of the run):

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| frequency at code 0 | at most 2.25 | 2.1999 | GHz | ff_cold | 2.1999 | 2.1999 | met on the schematic |
| frequency at code 255 | at least 2.55 | 2.6153 | GHz | ss_hot | 2.6153 | 2.6153 | met on the schematic |
| smallest step of the 256-code sweep | at least 0 | 1.3125 | MHz | ss_hot | 1.3125 | 3.0354 | met on the schematic |
| largest step of the 256-code sweep | at most 10 | 8.0745 | MHz | ff_cold | 6.7589 | 8.0745 | met on the schematic |
| lowest LO duty cycle over the sweep | at least 45 | 43.146 | % | ff_cold | 43.146 | 50.02 | missed on the schematic |
| highest LO duty cycle over the sweep | at most 55 | 52.81 | % | ss_hot | 47.099 | 52.81 | met on the schematic |
| lowest LOB duty cycle over the sweep | at least 45 | 44.9 | % | ss_hot | 44.9 | 50.341 | missed on the schematic |
| highest LOB duty cycle over the sweep | at most 55 | 56.554 | % | ff_cold | 49.623 | 56.554 | missed on the schematic |
| largest LO-to-LOB skew, rising and falling edges, over the sweep | at most 10 | 7.5117 | ps | fs | 5.9718 | 7.5117 | met on the schematic |
| LO at -20, 27 and 85 C with the code picked for 2.358 GHz at 27 C | at least 2.313, at most 2.403 | 2.3325 | GHz | ss_hot | 2.3325 | 2.3634 | met on the schematic |
| LO at -20, 27 and 85 C with each sample's own code picked at 27 C | at least 2.313, at most 2.403 | 2.315 | GHz | ff_cold sample 7 | 2.315 | 2.3846 | met on the schematic |
| VDD current at the code for 2.36 GHz | at most 400 | 503.47 | uA | tt | 503.47 | 503.47 | missed on the schematic |
| crossing-time frequency against the FFT of the same waveform | at most 5 | 0.0093 | MHz | tt | 0.0093 | 0.0093 | met on the schematic |
| smallest step at the major carries, under mismatch | at least 0 | 2.1633 | MHz | ss_hot sample 6 | 2.1633 | 6.5374 | met on the schematic |
| largest step at the major carries, under mismatch | at most 10 | 9.0337 | MHz | ff_cold sample 1 | 6.3924 | 9.0337 | met on the schematic |
| RMS period jitter, trnoise sized from .noise on a static stage | at most 1 | 0.4255 | ps | tt | 0.4255 | 0.4255 | met on the schematic (stretch) |
| frequency change per volt of VDD at the code for 2.36 GHz | at most 1 | 2.5046 | GHz/V | tt | 2.5046 | 2.5046 | missed on the schematic (stretch) |
| EN rising to LO within 1 % of its final frequency | at most 100 | 0.8955 | ns | tt | 0.8955 | 0.8955 | met on the schematic (stretch) |

The tune bench at each corner (short form, 39 codes; LO's and LOB's duty at VDD/2 over 10
periods, skew at both edges, rail-to-rail swing required at every code):

| corner | f at code 0 (GHz) | f at code 255 (GHz) | smallest / largest step (MHz) | LO duty (%) | LOB duty (%) | skew (ps) |
|---|---|---|---|---|---|---|
| tt | 1.97827 | 3.11452 | 1.984 / 7.567 | 46.561 to 50.199 | 47.559 to 53.381 | 6.401 |
| ss_hot | 1.78010 | 2.61527 | 1.313 / 6.759 | 50.020 to 52.810 | 44.900 to 49.623 | 7.122 |
| ff_cold | 2.19992 | 3.63746 | 3.035 / 8.074 | 43.146 to 47.099 | 50.341 to 56.554 | 5.972 |
| sf | 2.14726 | 3.21457 | 1.474 / 7.838 | 47.221 to 49.911 | 48.296 to 52.633 | 6.892 |
| fs | 1.81704 | 3.01106 | 2.259 / 7.406 | 45.922 to 50.072 | 47.006 to 53.788 | 7.512 |

LO's duty is lowest at code 0 and highest near code 128 at every corner (code 240 at fs); LOB's
is lowest at code 255 (254 at ff_cold) and highest at code 0.

Drift bench, code picked at 27 C: tt 55, ss_hot 116, ff_cold 17, sf 29, fs 82; LO in GHz at
-20 / 27 / 85 C: tt 2.33853 / 2.35993 / 2.35253, ss_hot 2.36338 / 2.35768 / 2.33253, ff_cold
2.33514 / 2.35979 / 2.34319, sf 2.33733 / 2.36033 / 2.36210, fs 2.34924 / 2.35931 / 2.33378.
The ten ff_cold samples took codes 22, 26, 28, 27, 39, 11, 27, 53, 0 and 44.

Power bench at tt: code 55, 2.3599 GHz over 10 periods in the trim and over 41 periods by
crossings and by FFT; VDD 503.471 uA, IREF 10.000 uA from its own source. Jitter bench: code
55, static stage at 0.6241 V giving 6.283e-24 A^2/Hz from 1 to 10 GHz, trrandom every 2 ps at
1.2533 uA RMS on each ring node, 50 periods of LO, hand estimate 0.4662 ps, CPU 39.0 s for the
trim, 1.1 s for the noise and 127.1 s for the transient.
