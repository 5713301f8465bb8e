# ring-core-2026-12-23

The ring core of aquit_lo (`aquit/ring.py`) with the phase splitter drawn into it, loads on N1
and N2 that do not switch, the ring resized on the extracted block, and every lo row judged on
that block. Branch ring-study. Frequencies and currents are from Magic's extraction as signoff
makes it, with parallel units merged (`make extracted`).

## Commits

| commit | change |
|---|---|
| 9268af4 | the splitter in the core, after the Metal3 tracks; aquit_lo_load on N1 and N2; I1 1.25 times, I1B and the gate 2 times and I3 1.3 times wider |
| 820eda5 | ring stages 1.1 times wider, sources and switches, masters as they were |
| 616ce79, 47e5f82 | I1 and the gate without dummies on A1 and A |
| 8b2ae14 | I2's PMOS 2.14 um |
| cbe4e39 | the drift and power trims by interpolated search |
| 0833d59 | tune and carry windows for the ring core; lo checks the block and the DAC only; the jitter test's transients at 15 periods |
| 2c330bd | CI's time guard at 57 minutes |

## Commands

    make layout && make extracted
    signoff run signoff/ringtry.toml --only drc,lvs
    .venv/bin/python benches/ring_core.py build/extracted/aquit_lo.merged.spice --folder build/ring_core/final --jobs 6
    .venv/bin/python benches/ring_scale.py switches_1.25 switches_1.5 all_1.1 sources_1.1_switches_1.25 --folder build/ring_scale2 --jobs 6
    .venv/bin/python benches/ring_scale.py drawn_0.955 drawn --folder build/ring_scale3 --jobs 2
    time signoff run signoff/lo.toml -j 6 --out build/signoff/lo-r1      (820eda5)
    time signoff run signoff/lo.toml -j 6 --out build/signoff/lo-r2      (47e5f82)
    time signoff run signoff/lo.toml -j 6 --out build/signoff/lo-r3      (8b2ae14)
    time taskset -c 2-7 signoff run signoff/lo.toml -j 5 --out build/signoff/lo-r4   (cbe4e39)
    signoff sim signoff/lo.toml pushing --corner C --out build/signoff/push-C       (C = ss_hot, ff_cold, sf, fs; 47e5f82)
    .venv/bin/python benches/headroom.py
    .venv/bin/python -m pytest -q tests

`signoff/ringtry.toml` was a temporary configuration (lo.limits.toml with the cells under
change) and is not committed. The ring_scale runs of round two scaled the first sizes (2.0 /
0.5 um NMOS, 4.0 / 1.0 um PMOS, source / switch); since 820eda5 the script scales the sizes
drawn, and `drawn_0.955` is 1.05 times the first sizes.

## Candidates

f at ring node N1 (GHz), and the VDD current by part at the tt code that two straight lines
put at 2.36 GHz (uA, IREF taken off). Round two ran on 9268af4 with the dummies of I1 and the
gate, the last row on 8b2ae14.

| candidate | NMOS | PMOS | f code 0 ff_cold | f code 255 ss_hot | tt code, f | ring stages | I1 and loads | splitter with loads | other | VDD |
|---|---|---|---|---|---|---|---|---|---|---|
| core | 2.0 / 0.5 | 4.0 / 1.0 | 2.0242 | 2.5326 | 82, 2.4124 | 99.1 | 45.0 | 371.4 | 60.5 | 576.0 |
| switches_1.25 | 2.0 / 0.625 | 4.0 / 1.25 | 1.9218 | 2.6144 | 90, 2.3962 | 111.4 | 44.9 | 369.0 | 61.9 | 587.2 |
| switches_1.5 | 2.0 / 0.75 | 4.0 / 1.5 | 1.8084 | 2.6221 | 104, 2.3821 | 124.1 | 44.6 | 367.2 | 64.6 | 600.5 |
| sources_1.1_switches_1.25 | 2.2 / 0.625 | 4.4 / 1.25 | 2.0817 | 2.7074 | 61, 2.3671 | 109.8 | 43.7 | 365.7 | 56.4 | 575.5 |
| all_1.1 | 2.2 / 0.55 | 4.4 / 1.1 | 2.1450 | 2.6567 | 54, 2.3637 | 101.9 | 43.6 | 365.4 | 55.2 | 566.1 |
| drawn_0.955 (1.05 of the first) | 2.1 / 0.525 | 4.2 / 1.05 | 2.0740 | 2.5842 | 66, 2.3696 | 100.4 | 35.3 | 346.0 | 57.3 | 539.0 |
| drawn (8b2ae14) | 2.2 / 0.55 | 4.4 / 1.1 | 2.1336 | 2.6453 | 56, 2.3662 | 102.8 | 35.3 | 350.5 | 55.4 | 543.9 |

The core row found code 82 only, since the bench drew one line then; the second line came
with 820eda5. drawn_0.955 ran on 47e5f82, without the dummies. Every candidate passed DRC and
LVS against its scaled schematic. all_1.1 was drawn; it is the least ring current that meets
both conditions of the plan (2.20 and 2.60 GHz).

## The splitter on the core

With the splitter as it was and no resizing, LO swung 0.02 to 0.48 V at ss_hot code 255
(A1 0.04 to 1.13 V, AB 0.31 to 1.01 V). LO and LOB then ran side by side below the ring for
9 um with 5.0 fF between them; with their rails laid end to end this fell to 0.2 fF and LO
reached 0.64 V. Widths scaled in copies of the merged netlist at ss_hot code 255 and ff_cold
code 255 (I1 1 to 2 times, I1B 1.5 to 2, the gate 2 to 3, I3 1 to 1.3) showed that I1 and I1B
limit A1's and A's swing, and that I1 2 times wider costs 0.1 GHz at ss_hot. I1 1.25, I1B 2,
the gate 2 and I3 1.3 gave LO 0.01 to 1.19 V at 2.528 GHz, and that set was drawn. These
copies are not committed.

## signoff run signoff/lo.toml

| run | commit | verdict | wall | CPU (user) | note |
|---|---|---|---|---|---|
| lo-r1 | 820eda5 | FAIL | 21 min | not taken | range_high, drift, drift_mc and frequency_crosscheck met, with their pending rows still in |
| lo-r2 | 47e5f82 | FAIL | 16.2 min | 89.6 min | duty_lob_low 44.52 % at ss_hot, a row met before |
| lo-r3 | 8b2ae14 | OPEN | 20.6 min | 114.4 min | pytest and node_caps ran beside it |
| lo-r4 | cbe4e39 | OPEN | 18.5 min | 89.3 min | on six cores, with CI pinned to the other two |
| lo-r5 | 0833d59 | OPEN | 18.2 min | 86.5 min | on five cores, beside one pytest file; every figure of the table equal to lo-r4's |

Rows of lo-r4, which equal lo-r3's to the printed digit:

| row | limit | figure | where | status |
|---|---|---|---|---|
| range_low | <= 2.25 GHz | 2.1329 | ff_cold | met |
| range_high | >= 2.55 GHz | 2.6408 | ss_hot | met |
| monotonic | >= 0 MHz | 1.2312 | ss_hot | met |
| step | <= 10 MHz | 9.8214 | sf, code 8 | met |
| duty_lo_low | >= 45 % | 42.159 | ff_cold | pending |
| duty_lo_high | <= 55 % | 52.211 | sf | met |
| duty_lob_low | >= 45 % | 47.581 | ss_hot | met |
| duty_lob_high | <= 55 % | 58.035 | ff_cold | pending |
| skew | <= 10 ps | 31.84 | ss_hot | pending |
| duty_mc_low, duty_mc_high, skew_mc | | no duty bench | | pending |
| drift | 2.313 to 2.403 GHz | 2.326 to 2.3667 | fs | met |
| drift_mc | 2.313 to 2.403 GHz | 2.3139 to 2.3613 | ff_cold sample 7 | met |
| supply_current | <= 400 uA | 541.99 | tt, code 55 | pending |
| frequency_crosscheck | <= 5 MHz | 0.1048 | tt | met |
| carry_monotonic | >= 0 MHz | 4.634 | tt | met |
| carry_monotonic_mc | >= 0 MHz | 2.5677 | ss_hot sample 10 | met |
| carry_step_mc | <= 10 MHz | 9.8234 | ff_cold sample 6 | met |
| jitter (stretch) | <= 1 ps | not measured | | the bench cannot read a flat extraction |
| pushing (stretch) | <= 1 GHz/V | 2.2959 | tt | missed |
| startup (stretch) | <= 100 ns | 1.7213 | tt | met |

The tune bench's step at sf from code 7 to 8 is 9.82 MHz beside 7.25 MHz from 6 to 7. In lo-r2
the same two steps were 8.68 and 8.43 MHz, so about 1.3 MHz is the bench's reading of code 7.

| corner | f code 0 / 255 (GHz) | least / largest step (MHz) | LO duty (%) | LOB duty (%) | skew (ps) |
|---|---|---|---|---|---|
| tt | 1.941 / 3.170 | 1.91 / 8.31 | 45.28 to 50.33 | 50.12 to 55.00 | 24.3 |
| ss_hot | 1.754 / 2.641 | 1.23 / 7.20 | 48.88 to 52.18 | 47.58 to 51.21 | 31.8 |
| ff_cold | 2.133 / 3.727 | 3.25 / 9.23 | 42.16 to 48.54 | 51.90 to 58.04 | 18.7 |
| sf | 2.122 / 3.286 | 1.80 / 9.82 | 47.22 to 52.21 | 49.10 to 53.56 | 27.1 |
| fs | 1.773 / 3.050 | 2.42 / 8.02 | 43.85 to 48.76 | 50.57 to 55.85 | 23.7 |

Trim codes: tt 55, ss_hot 111, ff_cold 23, sf 29, fs 82. The ten ff_cold samples of
drift_mc: 30, 0, 23, 53, 44, 0, 13, 32, 26 and 26. With the interpolated search a part's trim
took five transients (ff_cold sample 1: codes 128, 64, 24, 30, 31) where successive
approximation took eight, and every part picked the code it picked in lo-r3.

## CI on two cores

`.ci/run` on clean clones with an empty HOME, pinned with `taskset -c 0,1`:

| commit | result | wall | CPU-minutes (wall) |
|---|---|---|---|
| 252877a | stopped by the 55-minute guard in the primitives run | 55.0 min | pytest 17.4 (10.4), lo 84.1 (42.8) |
| 2c330bd | lo SIGNOFF OPEN after 40.5 minutes; the run was stopped in the primitives run at 52 minutes, since it could no longer end inside the guard, and another CI had run on cores 2 to 7 for its first half | 52 min | not printed |
| dffe0fd | green, both configurations SIGNOFF OPEN | 52.5 min | pytest 12.2 (13.1, beside lo), lo 71.6 (42.5), primitives 17.9 (9.1), build 0.8 |

The same tree as 2c330bd ran green on cores 2 to 7 in 29.3 minutes.

## Pushing at the five corners

| corner | code | GHz/V | run |
|---|---|---|---|
| tt | 55 | 2.296 | lo-r4 |
| ss_hot | 120 | 3.251 | push-ss_hot |
| ff_cold | 25 | 1.962 | push-ff_cold |
| sf | 29 | 2.333 | push-sf |
| fs | 82 | 2.288 | push-fs |

The four corner runs were on 47e5f82, before I2's PMOS was widened; I2 does not load the ring.
The stretch row asks for 1 GHz/V. The pushing bench trims at its own corner, so its codes differ
from the drift bench's by the corner's resistor and IREF.

## Headroom

`benches/headroom.py` on the schematic netlist of 820eda5: least margin 11.5 mV (XMMC at ss,
85 C, code 255) and XM2 20.0 mV at ss, -20 C, as before the resize; the bench judges the bias
and the DAC, not the starving sources (design review R7-5).

## Tests

`pytest -q tests` on 47e5f82: 865 passed, 5 xfailed, 1 failed (the pushing study's test held
the first source widths; mended in 252877a). `tests/test_sar.py`, `tests/test_drift_bench.py`,
`tests/test_power_bench.py` and `tests/test_jitter_bench.py` on cbe4e39: 145 passed, 1 xfailed.

## Not run

- tune_full, the crossing study and `signoff run --release`.
- No candidate with another DAC base or unit, nor with wider masters; the step and trim-code
  conditions of the plan are missed and analysed in the oscillator notes, section Range
  against current.
- The splitter was widened only for LO's swing and LOB's duty at ss_hot; duty, skew and the
  chain's current are the next step's.
- drift at sf and fs under mismatch, and pushing under mismatch.
