# drift-2026-12-21

`.venv/bin/python benches/lo_drift.py` on the aquit_lo schematic of lo-2026-12-21 (IREF 10 uA at every temperature, VDD 1.2 V, frequency at I1 output after 10 ns, 10 periods). The code of each process gives about 2.3 to 2.5 GHz at 27 C.

| process | code | f at -20 C | f at 27 C | f at 85 C (GHz) | from a 2.358 GHz trim at 27 C (MHz) |
|---|---|---|---|---|---|
| tt | 60 | 2.1737 | 2.4013 | 2.6718 | -224 at -20 C, +266 at 85 C |
| ss | 100 | 2.1264 | 2.2874 | 2.4605 | -166 at -20 C, +178 at 85 C |
| ff | 20 | 2.2846 | 2.5155 | 2.8033 | -216 at -20 C, +270 at 85 C |

The window for the 2.413 GHz channel is 2.313 to 2.403 GHz, +/-45 MHz about 2.358 GHz. A part trimmed at 27 C leaves it by about 5 times the half-window at both ends of the temperature range.

## Variant: masters at the stages' length

The same script on a copy of the tree whose master diodes are 0.3 / 0.13 um (NMOS) and
0.6 / 0.13 um (PMOS) instead of 0.7 / 0.3 and 1.4 / 0.3 um (xschem/aquit_lo.sch edited in
the copy, `make netlist`):

| process | code | f at -20 C | f at 27 C | f at 85 C (GHz) | from a 2.358 GHz trim at 27 C (MHz) |
|---|---|---|---|---|---|
| tt | 60 | 3.3106 | 3.3340 | 3.3469 | -17 at -20 C, +9 at 85 C |
| ss | 100 | 2.8740 | 2.8732 | 2.8688 | +1 at -20 C, -4 at 85 C |
| ff | 20 | 3.7389 | 3.7677 | 3.7835 | -18 at -20 C, +10 at 85 C |

With equal lengths the drift is inside the window, but the frequency sits far above the
plan and the current ratio no longer covers the process spread, so the frequency plan does
not close with this variant.

The script took the code of each process from its command line. It was removed when the
drift bench (`benches/drift.py`), which picks the code itself, replaced it; run
lo-2026-12-22 has the drift of the present bias.
