# coupled-m2-2026-12-22

The coupled-line structure of design review R6-2, which holds the extractors against the
kit's layer stack. It is two Metal2 lines, 10 um long, at the least width (0.20 um, Mn.a)
and space (0.21 um, Mn.b), on nothing else, drawn by `aquit.structures.coupled_lines` as
cell aquit_coupled_m2 with the labels A and B on Metal2.pin. The layer stack is the kit's
typical ITF (`libs.tech/parasitics/itf/sg13g2_typ.itf`).

## Commands

    .venv/bin/python -m aquit.structures --write tests/cases
    .venv/bin/python benches/coupled_field.py --spaces 0.21 0.3 0.42 0.6 1.0 2.0
    .venv/bin/python benches/coupled_field.py --step 0.0025

The first writes `tests/cases/coupled_m2.json`. Magic 8.3.629 runs in a temporary folder
with the kit's magicrc (`gds read`, `extract all`, `ext2spice cthresh 0`). The field solve
is our own finite-difference solve in two dimensions, with the substrate at the bottom of
the ITF stack and a box 60 um wide and 20 um high. Its finest step is 5 nm, and 2.5 nm
moves the coupling by 0.07 %.

## Figures

| source | coupling (aF/um) | each line to substrate (aF/um) | coupling against 131 aF/um |
|---|---|---|---|
| field solve, design review R6-2 | about 131 | | |
| own field solve | 132.76 | 41.73 | 1.013 |
| hand value | 140.67 | 41.86 | 1.074 |
| Magic | 227.67 | 41.51 | 1.738 |

Magic's coupling is 1.618 times the hand value and 1.715 times our own field solve. Magic's
substrate figure includes the two line ends. Each line's capacitance to substrate agrees
within 1 % among all three.

## Hand value

The coupling is a sidewall plate, er T / S, plus the fringe of two coplanar strips of width
W at gap S above and below the lines, K(k') / K(k) with k = S / (S + 2W). With T = 0.49 um
and er = 4.1 from the ITF, the plate gives 84.7 aF/um and the fringe 56.0 aF/um. The
model leaves the substrate out. It lands 7.4 % above the review's figure and 6.0 % above
our own, from two errors that partly cancel. Our solve in a uniform er of 4.1 gives
152.84 aF/um without the substrate and 133.31 aF/um with it, so the model reads 8 % low for
the pair alone, because the corners of thick lines carry more field than a plate plus thin
strips, and the substrate 2.40 um below takes 13 % of the coupling. The layered dielectrics
below the lines (trench, field oxide, nitride) change the solve by only 0.4 %.

Each line's capacitance to substrate treats the line as a wire of radius (W + T) / 4 at its
centre height, with the other line's image, in the series permittivity of the stack below
it (4.50).

## Against the space

| space (um) | field (aF/um) | hand (aF/um) | Magic (aF/um) | Magic / field |
|---|---|---|---|---|
| 0.21 | 132.76 | 140.67 | 227.67 | 1.715 |
| 0.30 | 100.76 | 109.76 | 151.78 | 1.506 |
| 0.42 | 77.94 | 88.15 | 105.08 | 1.348 |
| 0.60 | 59.37 | 71.02 | 71.90 | 1.211 |
| 1.00 | 39.76 | 53.75 | 42.25 | 1.063 |
| 2.00 | 21.59 | 39.05 | 20.80 | 0.963 |

Magic's coupling follows the kit's Metal2 sidewall rule, 40.981 aF divided by the space less
0.033 um (`defaultsidewall` in `ihp-sg13g2-extract.tech`), within 1.7 % at every space. That
rule is within 6 % of the field at 1 um and above and overstates it more and more towards
the least space. The hand value is a check at the least space only, since the substrate's share
that it leaves out grows with the space (35 % high at 1 um).

## What it means for the ring nodes

Most of a ring node's wiring is pin rails and risers at the least space beside VDD, VSS,
VBN and VBP, where Magic reads 1.7 times the field. A ring-node figure from Magic therefore
cannot be compared with one from our own extraction or from hand, so every wiring figure
and target names its extractor. Since the substrate parts agree, Magic reads a node high by
about 0.7 times the share of its wiring that is coupling at the least space (0.35 times at
0.42 um). Magic and a field-correct extraction agree within 25 % on a ring node only while
that share stays below about a third. This run measured Metal2 only, and Metal1 and Metal3
have sidewall rules of their own.
Until our own extraction exists, a ring sized on Magic's node figures is sized for more
coupling than the field solve gives.
