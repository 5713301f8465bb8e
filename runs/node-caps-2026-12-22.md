# node-caps-2026-12-22

The capacitance on each ring node of aquit_lo, laid out whole by `aquit/lo.py`, split into its
devices and its wiring. Wiring figures are Magic's, from signoff's extraction of the block,
unless a column says estimate. The wiring is split by the net on the other side of each
capacitor and by drawn layer, and the drawn shapes behind the largest couplings are named.

## Commands and inputs

    .venv/bin/python benches/node_caps.py --collect --simulate N1 N2 N3 A1 --name node-caps-2026-12-22

`--collect` copies the inputs into `build/nodecaps/input` with their SHA-256 and writes the
channel tracks from `aquit.lo.lo()`. The tree was at commit 3cafb56 plus uncommitted work
(`aquit/lo.py` is not yet committed), and `lo.lo()` redrew `build/gds/aquit_lo.gds` with an
empty XOR on every layer. The full report is `build/nodecaps/node_caps.md`, and the device decks
are in `build/nodecaps/sim`.

| input | from | sha256, first 16 |
|---|---|---|
| layout | build/gds/aquit_lo.gds | ca848e1fa89d86d3 |
| Magic's extraction, renamed | build/extracted/aquit_lo.spice | 3a79019a66670c11 |
| Magic's .ext | build/signoff/lo.extract.aquit_lo/cells/aquit_lo/flat.ext | 65a0665d6df925d7 |
| Magic's ext2spice | build/signoff/lo.extract.aquit_lo/cells/aquit_lo/flat.spice | 42f2eb2eae6687d5 |
| schematic | build/netlist/aquit_lo.spice | 60b2365b35d47e1f |

The bench checks that every Cw on a ring node equals the sum of Magic's cap lines on its pair
(and, for VSS, the node record's substrate figure), that the .ext node named for the net is the
layout net at the net's channel track, and that the Metal1 to Metal3 areas found from the GDS
equal those of Magic's node record. All held for the four nodes.

## Table

All figures in fF. Devices by ngspice are the mean small-signal capacitance over the node at
0 to 1.2 V (7 points, 100 MHz, mos_tt, 27 C), with the node's extracted devices alone and every
other net held as just before the node rises. The estimate scales every um of Metal2 at 0.21 um
from Magic's 227.67 aF/um to the hand value of 140.67 aF/um (run coupled-m2-2026-12-22).

| node | devices, hand | devices, ngspice | VSS and substrate | VDD | VBP | OUT (VBN) | EN | other ring nodes | rest | wiring, Magic | wiring, estimate | total, ngspice devices and Magic wiring |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| N1 | 17.11 | 10.03 | 6.98 | 6.20 | 1.40 | 1.34 | 1.89 | 5.14 | 1.20 | 24.14 | 21.19 | 34.17 |
| N2 | 12.63 | 6.13 | 7.34 | 4.61 | 3.64 | 1.34 | 0.03 | 3.46 | 1.12 | 21.55 | 19.55 | 27.69 |
| N3 | 12.63 | 6.13 | 6.01 | 4.30 | 1.29 | 0.14 | 4.85 | 6.67 | 0.03 | 23.29 | 21.11 | 29.42 |
| A1 | 12.40 | 8.10 | 10.09 | 3.57 | 0.07 | 0.06 | 0.03 | 2.57 | 6.20 | 22.59 | 21.22 | 30.69 |

The rest is mostly the dummy inverter's output on N1 (ND1, 1.17) and N2 (ND2, 1.08), and on A1
the output chain's node A (4.71) and AL (0.90). Magic writes no cap line between a ring node and
VSS. Its coupling to the VSS rails sits in the node's substrate record, so VSS and substrate
cannot be parted from Magic's output.

### Wiring by layer

Drawn area and perimeter of the net on each layer, from the GDS, and Magic's capacitance to the
substrate and to the n-well (a VDD node in Magic) from its area and perimeter coefficients
(`ihp-sg13g2-extract.tech`). These are estimates. They leave out Magic's fringe shielding by
neighbours, and Magic's .ext gives only one substrate figure a node, not one a layer.

| node | GatPoly outside the gates | gate poly | p+, n+ diffusion | Metal1 | Metal2 | Metal3 | substrate sum against Magic's record |
|---|---|---|---|---|---|---|---|
| N1 | 2.08 um2, 31.1 um: 0.57 + 0.94 | 0.64 um2 | 0.81, 0.19 um2 | 3.48 um2, 31.7 um: 0.33 + 0.65 | 18.84 um2, 135.1 um: 2.97 + 1.35 | 14.56 um2, 103.9 um: 2.63 | 6.50 against 6.98 |
| N2 | 1.96 um2, 29.1 um: 0.57 + 0.85 | 0.57 um2 | 0.38, 0.19 um2 | 2.38 um2, 21.1 um: 0.33 + 0.33 | 19.40 um2, 137.8 um: 3.71 + 0.78 | 15.35 um2, 109.3 um: 2.77 | 7.38 against 7.34 |
| N3 | 1.96 um2, 29.1 um: 0.57 + 0.85 | 0.57 um2 | 0.38, 0.19 um2 | 2.53 um2, 22.1 um: 0.37 + 0.33 | 15.11 um2, 108.3 um: 2.70 + 0.78 | 14.19 um2, 101.3 um: 2.53 | 6.18 against 6.01 |
| A1 | 0.49 um2, 7.8 um: 0.19 + 0.19 | 0.37 um2 | 0.67, 0.30 um2 | 2.69 um2, 25.8 um: 0.39 + 0.39 | 15.63 um2, 110.7 um: 3.16 + 0.41 | 10.69 um2, 76.0 um: 1.82 | 5.56 against 10.09 |

Each cell gives substrate + n-well in fF. Diffusion and gate poly carry no wiring capacitance in
Magic and are in the devices. Magic's record also holds the coupling to VSS metal, which is
6.49 fF on A1 by Magic's rules (4.18 fF of it from XOUT's A1 track beside its VSS track, below)
and 2.2 to 2.7 fF on the other nodes.

## Shapes behind the largest figures

For VSS and the three largest other neighbours of each node, the bench lists the runs on one
layer within 1 um with no other net's shape between, and prices them by Magic's sidewall rule.
The largest:

| node | neighbour | layer | length (um) | space (um) | fF by Magic's rule | at (um) | what |
|---|---|---|---|---|---|---|---|
| N1 | N3 | Metal3 | 10.19 | 0.21 | 2.10 | 248.4, 241.5 | X1's own Metal3 tracks of its IN (N3) and OUT (N1), side by side |
| N1 | EN | Metal2 | 5.76 | 0.21 | 1.20 | 244.8, 250.2 | X1's N1 rail beside its EN rail |
| N1 | VSS | Metal2 | 5.17 | 0.21 | 1.08 | 244.5, 231.7 | X1's N1 rail beside its VSS rail |
| N1 | VDD | Metal2 | 2 x 4.59 | 0.21 | 2 x 0.96 | 244.2, 240.2 and 247.4 | X1's N1 rails beside VDD rails |
| N2 | VBP | Metal2 | 37.31 | 0.71 | 2.02 | 240.0, 224.7 | N2's channel track beside VBP's, one free track between |
| N2 | VSS, VDD | Metal2 | 4.62, 4.59 | 0.21 | 0.96, 0.96 | 260.6, 231.7 and 260.9, 239.7 | X2's N2 (OUT) rails beside VSS and VDD rails |
| N2 | VBP | Metal2 | 3.80 | 0.21 | 0.79 | 228.2, 245.8 | X3's N2 (IN) rail beside its VBP rail |
| N3 | EN, N1 | Metal3 | 10.19 | 0.21 | 2.10 each | 247.9 and 248.2, 241.5 | X1's N3 track between its EN and N1 tracks |
| N3 | EN | Metal2 | 5.76 | 0.21 | 1.20 | 244.8, 236.4 | X1's N3 rail beside its EN rail |
| A1 | VSS, A | Metal3 | 20.34 | 0.21 | 4.18 each | 271.6 and 271.9, 244.0 | XOUT's A1 (IN) track between its VSS track and its node A track |
| A1 | VDD | Metal2 | 4.82 | 0.21 | 1.00 | 269.4, 253.9 | XOUT's A1 rail beside its VDD rail |

Metal2 and Metal3 at the least space carry 11.4, 7.6, 11.4 and 12.7 fF of Magic's wiring on
N1, N2, N3 and A1 (Metal2 at the coupled-line figure, Metal3 by its rule), 35 to 56 % of it.
Every such run lies in a cell of the row, none on a channel track or a drop, since the ring
nodes' tracks keep a free track on each side and their drops a 1 um pitch. VDD also reaches the
nodes through the n-well. By Magic's coefficients, 2.95 fF of N1's 6.20 fF to VDD is wiring over
the PMOS rings' n-well and 3.26 fF is runs beside VDD shapes. The runs and crossings explain
2.99 of N2's 3.64 fF to VBP but only 0.79 of its 1.92 fF to N3, and the rest was not traced.

## Devices

| node | gates, hand | overlaps, hand | junctions, hand | of which the extraction artifact | devices, ngspice |
|---|---|---|---|---|---|
| N1 | 10.85 | 1.27 | 5.00 | 3.99 | 10.03 |
| N2 | 10.85 | 1.06 | 0.72 | 0 | 6.13 |
| N3 | 10.85 | 1.06 | 0.72 | 0 | 6.13 |
| A1 | 7.08 | 1.43 | 3.90 | 3.22 | 8.10 |

The hand figures take each device's w, l, ad, as, pd and ps from the extracted netlist. The
oxide comes from TGOXPW (2.65 nm) and TGOXNW (2.45 nm), the overlap per gate edge from CMILLERN
and CMILLERP, and the junction area from CJUNCTIONN and CJUNCTIONP (SG13G2 process specification,
sections 2.1, 2.2 and 2.16). The junction sidewall and gate-edge figures are cjorsti and cjorgat
of the kit's PSP model card. Junctions are at zero bias.

Two extracted dummies carry junction area that is not drawn. X206 is the dummy at the OUT end
of the EN pull-up row in X1, with its gate and both sides on N1. Its as=3.4809p and ps=31.66u
are exactly N1's Metal1 area and perimeter in Magic's node record, but N1 has only 0.81 um2 of
p+ drawn. X233, I1's NMOS dummy on A1, has as=2.6889p and ps=25.78u, which are A1's Metal1
record. ngspice puts 3.60 and 3.27 fF on these two devices. Both lines stand unchanged in
`build/extracted/aquit_lo.merged.spice`, which the lo benches simulate. From the drawn diffusion
the junctions would be 1.11 fF on N1 and 1.09 fF on A1. In the whole extracted netlist, 36
devices on 30 nets have drain and source on one net and an area above 1 um2. Only N1's and
A1's were compared with the node record.

The ngspice check fails the factor of 2 on N2 and N3. Hand over ngspice is 1.71 on N1, 2.06 on
N2 and N3, and 1.53 on A1. The junction and overlap terms agree device by device (X253 0.58
against 0.58 fF, X321 0.31 against 0.33, X206 4.13 against 3.60). The gate term does not. X650,
an X2 PMOS switch of 1 x 0.13 um, is 2.53 fF by hand, but the PSP model gives 1.02 fF with N1
at 0 V and 0.75 fF at 1.2 V (decks `n1_0.sp`, `n1_1200.sp`). At l = 0.13 um the model's
inversion charge is a small part of the gate capacitance, while the hand takes the whole
Cox W L with the specification's oxide. Until this is resolved, the ngspice column is the one
to size with.

## Not done

- The Metal3 runs at the least space (17.7, 11.2, 27.9 and 44.4 um on N1, N2, N3 and A1, 3.6 to
  9.1 fF by Magic's rule of 228 aF/um at 0.21 um) keep Magic's figures. Only Metal2 was held
  against a field solve.
- Magic's coupling by layer is not in its output, and the by-layer substrate figures above are
  from its coefficients without its shielding.
- No Miller factor is applied. X1's IN and OUT tracks (N3 against N1) and XI1's N3 against A1
  are counted once, as plain capacitance.
- The devices were simulated at tt, 27 C, with one set of held levels. No ring was simulated
  with the artifact removed or with the wiring rescaled.
- Only `tests/test_node_caps.py` was run, not the whole suite.
