# ring-study-2026-12-21

`.venv/bin/python benches/ring_study.py --jobs 7` and `--drift 200`, on the stand-in ring described in the script, kit ihp-sg13g2 models, temperature set with .temp. Output pasted as printed.

| variant | corner | f at 20 uA (GHz) | f at 40 uA (GHz) | f at 80 uA (GHz) | f at 160 uA (GHz) | f at 320 uA (GHz) | a over each step |
|---|---|---|---|---|---|---|---|
| equal_min | tt | 0.848 | 1.307 | 1.757 | 2.060 | 2.224 | 0.62 0.43 0.23 0.11 |
| equal_min | ss_hot | 0.793 | 1.183 | 1.520 | 1.725 | 1.827 | 0.58 0.36 0.18 0.08 |
| equal_min | ff_cold | 0.903 | 1.435 | 2.011 | 2.443 | 2.693 | 0.67 0.49 0.28 0.14 |
| equal_1x | tt | 0.502 | 0.888 | 1.444 | 2.114 | 2.668 | 0.82 0.70 0.55 0.34 |
| equal_1x | ss_hot | 0.492 | 0.846 | 1.344 | 1.896 | 2.299 | 0.78 0.67 0.50 0.28 |
| equal_1x | ff_cold | 0.507 | 0.924 | 1.547 | 2.339 | 3.071 | 0.87 0.74 0.60 0.39 |
| equal_1x_output | tt | 0.401 | 0.627 | 0.957 | 1.406 | 1.893 | 0.65 0.61 0.56 0.43 |
| equal_1x_output | ss_hot | 0.374 | 0.581 | 0.883 | 1.283 | 1.655 | 0.64 0.60 0.54 0.37 |
| equal_1x_output | ff_cold | 0.426 | 0.677 | 1.042 | 1.544 | 2.137 | 0.67 0.62 0.57 0.47 |
| wide_source | tt | 0.570 | 0.998 | 1.621 | 2.407 | 3.141 | 0.81 0.70 0.57 0.38 |
| wide_source | ss_hot | 0.554 | 0.944 | 1.498 | 2.158 | 2.707 | 0.77 0.67 0.53 0.33 |
| wide_source | ff_cold | 0.580 | 1.047 | 1.749 | 2.667 | 3.613 | 0.85 0.74 0.61 0.44 |
| wide_source_output | tt | 0.329 | 0.498 | 0.737 | 1.066 | 1.475 | 0.60 0.57 0.53 0.47 |
| wide_source_output | ss_hot | 0.301 | 0.452 | 0.668 | 0.963 | 1.308 | 0.59 0.56 0.53 0.44 |
| wide_source_output | ff_cold | 0.356 | 0.545 | 0.815 | 1.184 | 1.658 | 0.62 0.58 0.54 0.49 |
| wide_source_node_cap | tt | 0.669 | 1.114 | 1.731 | 2.481 | 3.178 | 0.74 0.64 0.52 0.36 |
| wide_source_node_cap | ss_hot | 0.640 | 1.037 | 1.581 | 2.206 | 2.731 | 0.70 0.61 0.48 0.31 |
| wide_source_node_cap | ff_cold | 0.688 | 1.186 | 1.894 | 2.775 | 3.669 | 0.79 0.67 0.55 0.40 |

| process | f at -20 C | f at 27 C | f at 85 C (GHz, 200 uA) | -20 to 85 C |
|---|---|---|---|---|
| tt | 2.620 | 2.664 | 2.705 | +3.2 % |
| ss | 2.305 | 2.330 | 2.357 | +2.2 % |
| ff | 2.985 | 3.037 | 3.082 | +3.2 % |
