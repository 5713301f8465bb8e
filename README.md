# AQUIT

AQUIT is a layout primitive library for IHP SG13G2 and two blocks drawn with it for a
2.4 GHz OOK wake-up receiver. The first block is the mixer LO, a current-starved ring
oscillator that is trimmed once with an 8-bit code. The second is the rsil fuse read path
that holds that code and hands it to the oscillator at power-up.

Every cell is drawn by our own Python on klayout.db, from device generators up through
primitives to the blocks, and no kit PCell or kit macro is placed. Schematics are drawn in
xschem with the kit's symbols, simulated in ngspice with the kit's models, and the layouts
are judged by `signoff run` against the locked specification tables in `signoff/`.

## Building and checking

    make         # every layout and netlist from source, then signoff run on every configuration
    make test    # pytest

`make` creates `.venv` from `requirements.txt` on its first run. The layouts land in
`build/gds`, the cell netlists in `build/netlist`, and each sign-off log in
`build/signoff-NAME.txt`. `make extracted` asks signoff for Magic's extraction of aquit_lo
and merges its parallel unit devices into instances of at most 8
(`build/extracted/aquit_lo.merged.spice`); that is the netlist the lo benches simulate. CI runs `.ci/run` on a clean clone, which does the same and
prints `signoff/pending` at the end.

The last line of `signoff run` is the verdict. Only SIGNOFF PASS is signed off. SIGNOFF
OPEN means that every failure is a row of `signoff/pending`, and the build accepts it.
Any other verdict fails the build.

The lo configuration runs every bench on the extracted block. The tune bench runs a short
form (codes 0 to 8, both sides of every major carry, 248 to 255; frequency, steps, and LO's
and LOB's duty, skew and swing),
the carry bench on the major carries and the drift bench, which trims each part at 27 C and
holds the code at -20 and 85 C. At tt, after a trim for 2.36 GHz, the power bench prints the
VDD current and the crossing-time frequency against an FFT, and the pushing, startup and
jitter benches print the stretch rows. The full 256-code sweep runs outside CI for every
release:

    signoff sim signoff/lo.toml tune_full

CI prints the CPU-minutes of every step at the end; the plan's budget is 100 for the whole
run and 50 for lo, so that CI ends within 60 minutes on two cores. Run
ring-core-2026-12-23 took 101.8 CPU-minutes, 71.6 of them for lo, and 52.5 minutes on two
cores, with pytest beside the signoff runs.

## Tools

The versions are those of the machine the project is built on.

| tool | version | used for |
|---|---|---|
| ngspice | 45 | simulation with the kit's PSP models |
| KLayout | 0.30.8 (`klayout`), 0.30.12 (Python module `klayout` from PyPI) | drawing, the kit's DRC deck, own checks |
| xschem | 3.4.7 | schematics, netlists |
| Magic | 8.3.629 | extraction for LVS |
| Netgen | 1.5.321 | LVS |
| Python | 3.11.7 | generators, benches, tests |
| GNU time | 1.9 | CPU time of each CI step (Debian package time, installed by CI when missing) |
| signoff | 1.6c | the sign-off command installed on the machine (not part of this repository): DRC, LVS, extraction and the specification's rows; its last line is the verdict |

The IHP SG13G2 kit is read from `$PDK_ROOT/ihp-sg13g2` (`PDK_ROOT` defaults to `/opt/pdk`).
The Python packages (NumPy, SciPy, pytest, KLayout, Matplotlib) are pinned in
`requirements.txt` and all come from PyPI.

## Layout of the repository

| path | contents |
|---|---|
| `aquit/` | Python package: layout rules, device generators, primitives, cells, build, measurement |
| `benches/` | post scripts that turn bench output into figures, the command benches of `signoff/lo.toml`, and the studies run outside CI |
| `xschem/` | schematics, symbols and testbenches, with `xschemrc` |
| `signoff/` | sign-off configurations, the locked `NAME.limits.toml` tables, `pending` |
| `tests/` | pytest; `cases/` holds inputs we write, `fixtures/` files from elsewhere, `faults/` the planted-fault patches |
| `doc/` | design notes and datasheets |
| `runs/` | short reports of named runs |
| `build/` | generated, not committed |
