# split-chain-2026-12-22

`.venv/bin/python benches/current_split.py --code 56` on the schematic of run
lo-chain-2026-12-22 (tt, 27 C, IREF from its own source), outside CI: 7.5 CPU-seconds. The
ring part holds the three stages and the dummy loads on N1 and N2; the chain part holds I1 and
the cell aquit_lo_out (I1B, I2A, I2, the gate and I3) with the 30 fF loads they charge.

| part | running (uA) | EN low (uA) |
|---|---|---|
| ring | 115.7082 | 0.0004 |
| masters | 14.5547 | 14.5540 |
| DAC | 39.8604 | 39.8603 |
| bias | 0.9116 | 0.9116 |
| chain | 333.7063 | 0.0005 |
| code inverters | 0.0004 | 0.0004 |
| sum of parts, and -i(Vsup) | 504.7416 | 55.3271 |

LO runs at 2.366101 GHz at code 56 in this bench (10 ns of settling). Of the DAC's current,
8.4552 uA is the reference diode's.
