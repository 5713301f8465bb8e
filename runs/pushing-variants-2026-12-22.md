# pushing-variants-2026-12-22

Pushing at tt for netlists with resized starving sources, masters or switches, outside CI:
`.venv/bin/python benches/pushing_study.py variants --variants NAMES` on a frozen netlist of
an intermediate design (the phase-splitter chain of chain-study-2 attempt 2 with the old
aquit_lo_inv of 0.3 / 0.6 um as I1 and dummy loads, a DAC reference of 64 units, MDR 2 units,
RB 0.5 x 67 um), about 1210 CPU-seconds for all variants. Each variant multiplies w and l of
the named devices in every subcircuit that holds them: the starving sources XMP1A/B and
XMN1A/B and the switches XMP2A/B and XMN2A/B (with XMNEA/B in the enabled stage), and the
masters XMMC and XMMP in aquit_lo. IDD is the mean VDD current over 40 periods at the trim
code, with the output chain driving 30 fF on LO and LOB.

| variant | edit | code | pushing (GHz/V) | below 1.2 V | above 1.2 V | f code 0 (GHz) | f code 255 (GHz) | IDD at the code (uA) |
|---|---|---|---|---|---|---|---|---|
| present | none | 36 | +2.496 | +2.541 | +2.452 | 2.0895 | 3.3022 | 453.4 |
| (a) sources | sources 2 W, 2 L | out of reach | | | | 3.3587 | LO does not toggle | |
| (b) masters | XMMC, XMMP 2 W, 2 L | 22 | +2.579 | +2.593 | +2.565 | 2.1901 | 3.3939 | 447.6 |
| (c) both | (a) and (b) | trim stopped: LO does not toggle at code 128 | | | | 3.4871 | LO does not toggle | |
| switches | switches 2 W | 173 | +2.153 | +2.265 | +2.040 | below 1.47 (under 11 edges after 6 ns) | 2.6747 | 558.1 |
| long_sources_1 | sources 1 W, 2 L | out of reach | | | | 2.3945 | 3.0622 | |
| long_sources_0.75 | sources 0.75 W, 2 L | 99 | +2.909 | +3.003 | +2.814 | 1.9701 | 2.7032 | 472.1 |
| long_sources_0.5 | sources 0.5 W, 2 L | out of reach | | | | below 1.47 | 2.1743 | |
| long_both_1 | long_sources_1 and (b) | out of reach | | | | 2.5819 | 3.1825 | |
| long_both_0.75 | long_sources_0.75 and (b) | 45 | +2.732 | +2.850 | +2.615 | 2.1618 | 2.8404 | 472.7 |
| long_both_0.5 | long_sources_0.5 and (b) | out of reach | | | | 1.6110 | 2.3246 | |

Sources at 0.26 um pass far more current than at 0.13 um for the same W/L, so (a) and (c) move
the whole range above 2.36 GHz; at 0.75 W and 2 L the range covers it again and pushing is
worse. The wider switches lower pushing by 14 % at 23 % more current, with f at code 255 at
tt down to 2.67 GHz (ss_hot was not run).
