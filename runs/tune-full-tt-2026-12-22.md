# tune-full-tt-2026-12-22

`signoff sim signoff/lo.toml tune_full --schematic --corner tt` on the tree of run
lo-2026-12-22: the full 256-code sweep at tt on the aquit_lo schematic, outside CI. 848 s
wall and 845 CPU-seconds (14.1 CPU-minutes, about 3.3 CPU-seconds a code) in one ngspice
session, with other runs sharing the machine.

Signoff's line for the run:

    tune_full tt: f_code0_ghz=1.8108, f_code255_ghz=3.0625, min_step_mhz=2.8635, max_step_mhz=6.6861, codes=256

The smallest step is at code 255 and the largest at code 1, as in the short form of run
lo-2026-12-22 at tt (2.86 and 6.69 MHz).

## Successive approximation against the sweep

The code of the sweep nearest to 2.358 GHz is 88 (2.35747 GHz; 87 gives 2.35182 and 89
gives 2.36311 GHz), read from the run's tune_codes.txt with `aquit.measure.code_table`. The
drift bench of run lo-2026-12-22 picked code 88 at tt with the successive-approximation
routine, with 2.35747 GHz at 27 C. The two methods pick the same code; the condition was
within one LSB.
