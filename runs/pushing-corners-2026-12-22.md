# pushing-corners-2026-12-22

`.venv/bin/python benches/pushing_study.py corners --workers 3` on the schematic of run lo-chain-2026-12-22, outside CI (342 CPU-seconds). Each corner is trimmed for 2.36 GHz at 1.2 V by the power bench's successive approximation, then LO is timed at 1.14 and 1.26 V with IREF held by its own source. The second table probes a copy of a stage on the block's bias with its output held at VDD/2 and its input on a rail, EN low; the third compares the measured pushing with f = I / (C V) for the probe currents.

/work/wt-int/build/netlist/aquit_lo.spice, IREF from its own source at the nominal VDD

| corner | code | f 1.14 V (GHz) | f 1.2 V (GHz) | f 1.26 V (GHz) | pushing (GHz/V) | below 1.2 V (GHz/V) | above 1.2 V (GHz/V) | 10 mV moves LO (MHz) |
|---|---|---|---|---|---|---|---|---|
| tt | 55 | 2.2046 | 2.3599 | 2.5052 | +2.505 | +2.589 | +2.421 | +25.0 |
| ss_hot | 125 | 2.1513 | 2.3593 | 2.5534 | +3.350 | +3.465 | +3.235 | +33.5 |
| ff_cold | 20 | 2.2157 | 2.3586 | 2.4991 | +2.362 | +2.381 | +2.342 | +23.6 |
| sf | 29 | 2.2009 | 2.3604 | 2.5106 | +2.582 | +2.659 | +2.504 | +25.8 |
| fs | 82 | 2.2059 | 2.3593 | 2.5013 | +2.461 | +2.556 | +2.366 | +24.6 |

| run | VDD (V) | pull-up (uA) | pull-down (uA) | DAC (uA) | XMMC (uA) | VSD of XMP1A (V) | VDS of XMN1A (V) | VBP (V) | VBN (V) |
|---|---|---|---|---|---|---|---|---|---|
| tt present code 55 | 1.140 | 160.4 | 92.5 | 31.1 | 14.0 | 0.163 | 0.246 | 0.424 | 0.634 |
| tt present code 55 | 1.200 | 177.1 | 97.1 | 31.3 | 14.5 | 0.188 | 0.288 | 0.479 | 0.635 |
| tt present code 55 | 1.260 | 193.0 | 101.4 | 31.5 | 14.9 | 0.215 | 0.330 | 0.534 | 0.636 |
| ss_hot present code 125 | 1.140 | 141.2 | 121.8 | 37.2 | 15.3 | 0.134 | 0.147 | 0.365 | 0.721 |
| ss_hot present code 125 | 1.200 | 158.9 | 132.6 | 37.5 | 15.9 | 0.154 | 0.178 | 0.417 | 0.723 |
| ss_hot present code 125 | 1.260 | 176.3 | 141.7 | 37.8 | 16.4 | 0.175 | 0.213 | 0.471 | 0.724 |
| ff_cold present code 20 | 1.140 | 183.1 | 72.8 | 28.0 | 14.0 | 0.197 | 0.322 | 0.477 | 0.569 |
| ff_cold present code 20 | 1.200 | 198.8 | 75.9 | 28.2 | 14.4 | 0.227 | 0.365 | 0.532 | 0.570 |
| ff_cold present code 20 | 1.260 | 213.6 | 78.9 | 28.3 | 14.8 | 0.257 | 0.407 | 0.588 | 0.571 |
| sf present code 29 | 1.140 | 168.1 | 87.8 | 29.6 | 13.1 | 0.184 | 0.230 | 0.464 | 0.658 |
| sf present code 29 | 1.200 | 183.5 | 92.3 | 29.8 | 13.5 | 0.212 | 0.272 | 0.519 | 0.659 |
| sf present code 29 | 1.260 | 197.9 | 96.4 | 30.0 | 13.9 | 0.241 | 0.315 | 0.575 | 0.660 |
| fs present code 82 | 1.140 | 149.5 | 98.0 | 32.2 | 14.8 | 0.149 | 0.263 | 0.389 | 0.609 |
| fs present code 82 | 1.200 | 166.9 | 102.6 | 32.5 | 15.3 | 0.172 | 0.304 | 0.443 | 0.610 |
| fs present code 82 | 1.260 | 183.5 | 106.9 | 32.7 | 15.8 | 0.197 | 0.345 | 0.497 | 0.611 |

| run | d ln I/dV (1/V) | I/(C V) predicts d ln f/dV (1/V) | measured d ln f/dV (1/V) | predicted pushing (GHz/V) | measured (GHz/V) | C at 1.26 V / C at 1.14 V |
|---|---|---|---|---|---|---|
| tt present | 1.037 | 0.203 | 1.065 | +0.480 | +2.505 | 0.902 |
| ss_hot present | 1.529 | 0.696 | 1.428 | +1.642 | +3.350 | 0.916 |
| ff_cold present | 0.839 | 0.006 | 1.003 | +0.014 | +2.362 | 0.887 |
| sf present | 0.975 | 0.141 | 1.097 | +0.333 | +2.582 | 0.892 |
| fs present | 1.103 | 0.270 | 1.047 | +0.637 | +2.461 | 0.911 |

| run | f 10 periods (GHz) | f 40 periods, crossings (GHz) | by FFT (GHz) | 10 mV up, simulated (MHz) | from the half slopes (MHz) | IREF (uA) |
|---|---|---|---|---|---|---|
| tt present | 2.3599 | 2.3599 | 2.3599 | +24.8 | +25.0 | 10.00 |
| ss_hot present | 2.3593 | 2.3592 | 2.3592 | +33.3 | +33.5 | 9.80 |
| ff_cold present | 2.3586 | 2.3586 | 2.3586 | +23.7 | +23.6 | 10.20 |
| sf present | 2.3604 | 2.3603 | 2.3603 | +25.6 | +25.8 | 10.00 |
| fs present | 2.3593 | 2.3593 | 2.3593 | +24.3 | +24.6 | 10.00 |

CPU 340 s in ngspice, 342 s with Python, over 5 jobs on 3 workers
CPU 339.28+2.90 s, wall 139.18 s
