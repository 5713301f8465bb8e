# lo-chain-draft-2026-12-22

`signoff run signoff/lo.toml` on the schematic with the drawn phase-splitter chain, a DAC
reference of 62 units and the bias before the IREF share was raised (MDR 2 units, RB
0.5 x 67 um). GNU time: 3169 s user and 23 s system (53.2 CPU-minutes), 729 s wall, on a
machine shared with other runs. The verdict was SIGNOFF FAIL for two reasons:
- LVS of aquit_lo_dac, whose layout still had 80 reference units;
- the drift row at fs, 45.5 MHz low at 85 C.
Both are mended in run lo-chain-2026-12-22.

Figures on the schematic (signoff's report, spec group):

| row | figure | corner |
|---|---|---|
| range_low | 2.19382 GHz | ff_cold |
| range_high | 2.611073 GHz | ss_hot |
| monotonic | 1.317 MHz | ss_hot |
| step | 8.028 MHz | ff_cold |
| duty_lo_low | 44.912 % | ss_hot |
| duty_lo_high | 56.594 % | ff_cold |
| duty_lob_low | 43.107 % | ff_cold |
| duty_lob_high | 52.797 % | ss_hot |
| skew | 7.516 ps | fs |
| drift | 2.31251 GHz, outside the window | fs |
| drift_mc | 2.31754 GHz | ff_cold sample 5 |
| supply_current | 503.284 uA | tt |
| frequency_crosscheck | 0.012 MHz | tt |
| carry_monotonic_mc | 2.145 MHz | ss_hot sample 6 |
| carry_step_mc | 8.972 MHz | ff_cold sample 1 |
| jitter (stretch) | 0.3724 ps, 100 periods | tt |
| pushing (stretch) | 2.48377 GHz/V | tt |
| startup (stretch) | 0.6737 ns | tt |

Trim codes of the drift bench at 27 C: tt 56, ss_hot 116, ff_cold 19, sf 29, fs 84; the ten
ff_cold samples took 24, 29, 31, 29, 41, 14, 29, 56, 0 and 47.
