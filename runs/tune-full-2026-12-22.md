# tune-full-2026-12-22

`signoff sim signoff/lo.toml tune_full --schematic` on the tree of run lo-2026-12-22 (before
the current cuts): the full 256-code sweep at the five corners on the aquit_lo schematic,
outside CI, one ngspice session a corner, all five at once with other runs sharing the
machine: 1,669 s wall and 4,741 CPU-seconds (79 CPU-minutes, about 3.7 CPU-seconds a code).

Signoff's lines for the run:

    tune_full tt: f_code0_ghz=1.8108, f_code255_ghz=3.0625, min_step_mhz=2.8635, max_step_mhz=6.6861, codes=256
    tune_full ss_hot: f_code0_ghz=1.6158, f_code255_ghz=2.624, min_step_mhz=1.7594, max_step_mhz=6.4935, codes=256
    tune_full ff_cold: f_code0_ghz=2.0339, f_code255_ghz=3.4911, min_step_mhz=3.7595, max_step_mhz=7.1674, codes=256
    tune_full sf: f_code0_ghz=1.9997, f_code255_ghz=3.2172, min_step_mhz=2.5124, max_step_mhz=6.9623, codes=256
    tune_full fs: f_code0_ghz=1.6282, f_code255_ghz=2.9029, min_step_mhz=3.2067, max_step_mhz=6.4909, codes=256

Every figure equals the short form's at the same corner in run lo-2026-12-22: the smallest
and largest steps of the full sweep lie at codes that the short form holds. range_low
(2.034 GHz at ff_cold against at most 2.25), range_high (2.624 GHz at ss_hot against at least
2.55), monotonic (1.76 MHz at least) and step (7.17 MHz at most) hold over the full sweep.
