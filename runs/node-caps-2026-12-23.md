# node-caps-2026-12-23

The capacitance on each node of aquit_lo's ring core (aquit_lo_ring), split into its devices and
its wiring, with the bench adapted to the core. The nodes are the ring nodes N1, N2 and N3, I1's
output A1, the splitter's inner nodes A, AL and AB (XOUT_A, XOUT_AL and XOUT_AB in the extracted
netlist) and the outputs LO and LOB. Wiring figures are Magic's, from signoff's extraction of the
block, unless a column says estimate. Branch node-caps-core.

## Commands and inputs

    make venv
    make layout && make extracted
    .venv/bin/python benches/node_caps.py --collect --simulate N1 N2 N3 A1 XOUT_A XOUT_AL XOUT_AB LO LOB --name node-caps-2026-12-23
    .venv/bin/python -m pytest -q tests/test_node_caps.py

All were run with OMP_NUM_THREADS=1, and the 63 ngspice decks one after the other. The tree was
at 820eda5 with the changes of this commit not yet committed. They add where the core's nets and
parts lie to `aquit.ring.ring_core` and where each cell is placed to `aquit.lo.lo`, and draw no
shape. `--collect` copies the inputs into `build/nodecaps/input`, draws the block again with
`aquit.lo.lo()`, stops unless that drawing and the copied GDS agree on every layer (they did),
and writes the channel tracks and the core's places from it. The full report is
`build/nodecaps/node_caps.md`, and the device decks are in `build/nodecaps/sim`.

| input | from | sha256, first 16 |
|---|---|---|
| layout | build/gds/aquit_lo.gds | 7a0e2bc1871196ef |
| Magic's extraction, renamed | build/extracted/aquit_lo.spice | fa598a803a23823e |
| Magic's .ext | build/signoff/lo.extract.aquit_lo/cells/aquit_lo/flat.ext | 66dbd2ca80c382b7 |
| Magic's ext2spice | build/signoff/lo.extract.aquit_lo/cells/aquit_lo/flat.spice | 191bd2241f57c4e5 |
| schematic | build/netlist/aquit_lo.spice | 721b7ed440b7ef72 |
| channel tracks, from aquit.lo.lo() | tracks.json | a0ffd998c348298c |
| core's box, ports, risers and parts, from aquit.lo.lo() | core.json | 8d4b84cd02b02b66 |

## Checks

The old bench found each ring node at its channel track. In the core the ring nodes, A1 and the
splitter's inner nodes have no track, so the bench now finds each node at the Metal2 risers that
`ring_core` drew for it, moved to the core's place in the block. The checks below ran on all nine
nodes, and all held. The bench stops at the first that fails.

| check | held for |
|---|---|
| every Cw on a node is the sum of Magic's cap lines on its pair, with the node record's substrate figure on the VSS pair | all nine nodes |
| each channel track is the layout net of the .ext node of its name, VSS's substrate record included | all 34 tracks of the block |
| each node is a net of the schematic, XOUT_A, XOUT_AL and XOUT_AB as XOUT's inner nets A, AL and AB | all nine nodes |
| each node's .ext node is the layout net at every riser drawn for it | all nine nodes, 11 risers |
| the nodes inside the core have no channel track and no shape outside it | N1, N2, N3, A1, XOUT_A, XOUT_AL, XOUT_AB |
| the nodes that leave the core have a track | LO, LOB |
| the nets with shapes both in and outside the core are its ports | EN, LO, LOB, OUT, VBP, VDD, VSS and no other |
| Metal1, Metal2 and Metal3 areas from the GDS equal those of Magic's node record within 0.1 % | all nine nodes |

The bench now also stops on a line of the extracted netlist or the .ext that it does not read,
except signoff's 1e15 ohm ties of floating nets and the .ext records that carry no node or
capacitance.

## Table

All figures in fF. Devices by ngspice are the mean small-signal capacitance over the node at 0 to
1.2 V (7 points, 100 MHz, mos_tt, 27 C), with the node's extracted devices alone and every other
net held as just before the node rises. The estimate would scale every um of Metal2 at 0.21 um
from Magic's 227.67 aF/um to the hand value of 140.67 aF/um (run coupled-m2-2026-12-22).

| node | devices, hand | devices, ngspice | VSS and substrate | VDD | VBP | OUT (VBN) | EN | ring nodes | splitter nodes | LO, LOB | rest | wiring, Magic | wiring, estimate | total, ngspice devices and Magic wiring |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| N1 | 14.74 | 7.31 | 1.16 | 1.30 | 0.05 | 0.05 | 0.04 | 0.62 | 0.00 | 0.00 | 0.04 | 3.25 | 3.25 | 10.56 |
| N2 | 14.37 | 7.00 | 1.03 | 1.01 | 0.05 | 0.05 | 0.00 | 0.60 | 0.00 | 0.00 | 0.03 | 2.77 | 2.77 | 9.78 |
| N3 | 14.37 | 6.94 | 1.43 | 0.98 | 0.06 | 0.03 | 0.09 | 0.83 | 0.00 | 0.00 | 0.04 | 3.46 | 3.46 | 10.41 |
| A1 | 19.90 | 11.19 | 0.92 | 1.01 | 0.04 | 0.00 | 0.12 | 0.21 | 0.47 | 0.00 | 0.00 | 2.78 | 2.78 | 13.97 |
| XOUT_A | 21.48 | 17.81 | 1.61 | 1.66 | 0.01 | 0.00 | 0.01 | 0.46 | 2.17 | 0.28 | 0.00 | 6.20 | 6.20 | 24.01 |
| XOUT_AL | 14.55 | 6.83 | 0.64 | 0.78 | 0.00 | 0.00 | 0.00 | 0.00 | 0.56 | 0.50 | 0.00 | 2.49 | 2.49 | 9.32 |
| XOUT_AB | 20.34 | 9.63 | 0.66 | 0.63 | 0.00 | 0.00 | 0.00 | 0.00 | 1.62 | 0.48 | 0.00 | 3.38 | 3.38 | 13.01 |
| LO | 4.33 | 4.41 | 1.96 | 0.82 | 0.00 | 0.00 | 0.00 | 0.00 | 0.49 | 0.21 | 0.00 | 3.48 | 3.48 | 7.89 |
| LOB | 3.05 | 3.10 | 1.37 | 0.75 | 0.00 | 0.00 | 0.04 | 0.00 | 0.77 | 0.21 | 0.00 | 3.14 | 3.14 | 6.24 |

No Metal2 or Metal3 of any of these nodes lies beside another net at 0.21 um, so the estimate
equals Magic's figure on every node. The nearest is A's riser at the gate beside AB's riser,
4.17 um at 0.22 um, which Magic's sidewall rule prices at 0.82 fF. Scaled by the same ratio, it
would take 0.31 fF off XOUT_A and XOUT_AB. That was not applied, since the hand value is for
0.21 um only. LO and LOB carry no gate here, because their loads lie outside the block.

The wiring on the ring nodes fell from 21.55 to 24.14 fF on the old layout (run
node-caps-2026-12-22) to 2.77 to 3.46 fF. Magic gave 3.07 to 3.61 fF on the core at 5a892bf
(run ring-core-2026-12-22), before the splitter moved into the core and the stages were made
1.1 times wider. N1 and N2 lost about 0.3 fF since then. A1 fell from 22.59 and 18.93 fF to
2.78 fF, and the splitter's nodes A, AL, AB, LO and LOB from 25.3, 21.0, 16.2, 21.2 and 15.7 fF
to 6.20, 2.49, 3.38, 3.48 and 3.14 fF. With ngspice devices and Magic wiring, the ring nodes now
total 9.78 to 10.56 fF, against 27.69 to 34.17 fF on the old layout, and the devices are 67 to
72 % of it.

Magic still writes no cap line between a node and VSS. The coupling to VSS metal sits in the
node's substrate record, so VSS and substrate cannot be parted. The rest on the ring nodes is the
inner nodes of the stacks. The loads on N1 and N2 do not switch, so there is no ND1 or ND2 any
more.

### Wiring by layer

Drawn area and perimeter of the net on each layer, from the GDS, and Magic's capacitance to the
substrate and to the n-well (a VDD node in Magic) by the area and perimeter coefficients of the
kit's Magic extraction rules. These are estimates. They leave out Magic's fringe shielding by
neighbours, and Magic's .ext gives one substrate figure a node, not one a layer.

| node | GatPoly outside the gates | gate poly | p+, n+ diffusion | Metal1 | Metal2 | Metal3 | substrate sum against Magic's record |
|---|---|---|---|---|---|---|---|
| N1 | 1.73 um2, 18.0 um: 0.46 + 0.46 | 0.65 um2 | 0.53, 0.21 um2 | 3.24 um2, 30.6 um: 0.43 + 0.53 | 1.21 um2, 8.9 um: 0.17 + 0.06 | none | 1.06 against 1.16 |
| N2 | 1.73 um2, 18.0 um: 0.46 + 0.46 | 0.65 um2 | 0.42, 0.21 um2 | 2.38 um2, 22.4 um: 0.33 + 0.33 | 1.21 um2, 8.9 um: 0.17 + 0.06 | none | 0.96 against 1.03 |
| N3 | 1.82 um2, 18.6 um: 0.49 + 0.46 | 0.65 um2 | 0.42, 0.21 um2 | 1.31 um2, 13.1 um: 0.15 + 0.15 | 2.42 um2, 17.8 um: 0.34 + 0.12 | 2.85 um2, 20.3 um: 0.54 | 1.51 against 1.43 |
| A1 | 0.87 um2, 10.5 um: 0.26 + 0.26 | 0.74 um2 | 0.83, 0.37 um2 | 2.71 um2, 25.6 um: 0.36 + 0.36 | 1.66 um2, 12.0 um: 0.21 + 0.10 | none | 0.84 against 0.92 |
| XOUT_A | 0.87 um2, 10.5 um: 0.26 + 0.26 | 0.35 um2 | 2.00, 1.38 um2 | 5.03 um2, 48.5 um: 0.51 + 0.51 | 2.42 um2, 17.8 um: 0.35 + 0.13 | 1.49 um2, 10.9 um: 0.26 | 1.38 against 1.61 |
| XOUT_AL | 0.87 um2, 10.5 um: 0.26 + 0.26 | 0.68 um2 | 0.38, 0.14 um2 | 1.62 um2, 15.3 um: 0.21 + 0.21 | 1.21 um2, 8.9 um: 0.17 + 0.06 | none | 0.64 against 0.64 |
| XOUT_AB | 0.87 um2, 10.5 um: 0.26 + 0.26 | 0.96 um2 | 0.34, 0.27 um2 | 1.86 um2, 17.5 um: 0.27 + 0.27 | 1.21 um2, 8.9 um: 0.17 + 0.06 | none | 0.70 against 0.66 |
| LO | none | none | 0.91, 0.49 um2 | 1.25 um2, 12.8 um: 0.08 + 0.08 | 2.67 um2, 20.2 um: 0.56 + 0.07 | 5.36 um2, 38.1 um: 0.96 | 1.60 against 1.96 |
| LOB | none | none | 0.65, 0.33 um2 | 1.03 um2, 10.7 um: 0.08 + 0.08 | 2.76 um2, 20.8 um: 0.57 + 0.07 | 5.36 um2, 38.1 um: 0.97 | 1.62 against 1.37 |

Each cell gives substrate + n-well in fF. Diffusion and gate poly carry no wiring capacitance in
Magic and are in the devices. N3 and XOUT_A are the only inner nodes with Metal3, their runs
across the gap between the rings. LO and LOB have the most, their Metal3 down to the rails below
the core and on to the channel.

## Shapes behind the largest figures

For VSS and the three largest other neighbours of each node, the bench lists the runs on one
layer within 1 um with no other net's shape between, and prices them by Magic's sidewall rule.
Nearly all of them are now on Metal1 inside the rings. The largest:

| node | neighbour | layer | length (um) | space (um) | fF by Magic's rule | what |
|---|---|---|---|---|---|---|
| N1 | VDD | Metal1 | 4.71 | 0.50 | 0.27 | N1's line in the PMOS row, at X1's EN pull-up, beside the n-well ring |
| N1 | VSS | Metal1 | 4.40 | 0.50 | 0.26 | N1's line on the NMOS side beside the p+ ring |
| N2 | VSS, VDD | Metal1 | 3.13 | 0.50 | 0.18 each | N2's lines at XD2 beside the p+ and n-well rings |
| N3 | N1 | Metal1 | 0.81 | 0.50 | 0.05 | X1's input and output columns in its PMOS |
| A1 | VSS, VDD | Metal1 | 2.44 | 0.50 | 0.14 each | A1's lines across the EN, VBP and VDD tracks, beside both rings |
| XOUT_A | XOUT_AB | Metal2 | 4.17 | 0.22 | 0.82 | A's riser at the gate beside AB's riser |
| XOUT_A | VDD | Metal1 | 2 x 1.62 | 0.30 | 2 x 0.17 | I1B's output column between its PMOS source columns |
| XOUT_AL | VDD | Metal1 | 2 x 0.94 | 0.30 | 2 x 0.10 | I2A's output column between its PMOS source columns |
| XOUT_AB | XOUT_A | Metal1 | 1.71, 1.61 | 0.30 | 0.18, 0.17 | the gate's AB column between its A columns |
| LO | VDD | Metal1 | 2 x 2.30 | 0.30 | 2 x 0.24 | I3's output column between its PMOS source columns |
| LO | VSS | Metal3 | 3.87 | 0.82 | 0.17 | LO's Metal3 down the NMOS side beside the Metal3 that ties the PMOS row's VSS rail |
| LOB | VDD | Metal1 | 2 x 1.62 | 0.30 | 2 x 0.17 | I2's output column between its PMOS source columns |

VDD reaches the nodes through the n-well as well. By Magic's coefficients, N1 has 1.04 fF to
the n-well below its wiring and 0.43 fF in runs beside VDD shapes, 1.48 fF in all against
Magic's 1.30 fF, since the rules leave out the shielding that Magic applies. The rules explain
little of the couplings between ring nodes. N1, N2 and N3 couple to each other by 0.28 to
0.32 fF in Magic, and the runs and crossings give 0.09 to 0.11 fF of each. A1 to N3 is 0.19 fF
in Magic and none by the rules. The rest was not traced.

## Devices

| node | gates, hand | overlaps, hand | junctions, hand | of which the extraction artifact | devices, ngspice | hand over ngspice |
|---|---|---|---|---|---|---|
| N1 | 12.42 | 1.38 | 0.95 | 0 | 7.31 | 2.02 |
| N2 | 12.42 | 1.17 | 0.79 | 0 | 7.00 | 2.05 |
| N3 | 12.42 | 1.17 | 0.79 | 0 | 6.94 | 2.07 |
| A1 | 14.15 | 1.78 | 3.96 | 3.15 | 11.19 | 1.78 |
| XOUT_A | 6.83 | 5.41 | 9.24 | 6.02 | 17.81 | 1.21 |
| XOUT_AL | 12.93 | 0.96 | 0.66 | 0 | 6.83 | 2.13 |
| XOUT_AB | 18.43 | 1.13 | 0.77 | 0 | 9.63 | 2.11 |
| LO | 0 | 2.62 | 1.72 | 0 | 4.41 | 0.98 |
| LOB | 0 | 1.83 | 1.22 | 0 | 3.10 | 0.98 |

The hand figures take each device's w, l, ad, as, pd and ps from the extracted netlist. The
oxide comes from TGOXPW (2.65 nm) and TGOXNW (2.45 nm), the overlap per gate edge from CMILLERN
and CMILLERP, and the junction area from CJUNCTIONN and CJUNCTIONP (SG13G2 process specification,
sections 2.1, 2.2 and 2.16). The junction sidewall and gate-edge figures are cjorsti and cjorgat
of the kit's PSP model card. Junctions are at zero bias.

The extraction artifact of the old layout is back on two dummies of the core. X99 is I1's PMOS
dummy, with its gate on VDD and both sides on A1. Its as=2.7057p and ps=25.58u are A1's Metal1
area and perimeter, while A1 has 0.83 um2 of p+ drawn, and its NMOS twin X543 has as=0. X155 is
an NMOS dummy of the splitter's gate, with its gate on VSS and both sides on A. Its as=5.0283p
and ps=48.54u are A's Metal1 record, against 1.38 um2 of n+ drawn. ngspice puts 3.64 fF on X99
and 6.13 fF on X155, where X155's twin X802 takes 1.13 fF. From the drawn diffusion the
junctions would be 1.34 fF on A1 and 3.75 fF on A, against 3.96 and 9.24 fF from the extracted
sizes. Both lines stand unchanged in `build/extracted/aquit_lo.merged.spice`, which the lo
benches simulate, and `aquit.merge` warns of both when `make extracted` runs.

The hand and ngspice figures lie more than a factor of 2 apart on N1, N2, N3, XOUT_AL and
XOUT_AB (2.02 to 2.13), as on N2 and N3 in run node-caps-2026-12-22. The junction and overlap
terms agree device by device, and the gate term does not. X11, an X2 PMOS switch of
1.1 x 0.13 um, is 2.79 fF by hand and 1.01 fF by ngspice, and the load XD1's PMOS X255
(1.16 x 0.13 um, drain and source on VDD) is 2.94 against 1.07 fF. The ngspice column remains
the one to size with. The two loads put 1.73 fF on N1 and on N2 by ngspice, a quarter of the
devices there.

## Tests

`tests/test_node_caps.py` passes whole: 87 passed, 1 xfailed, in 8 s. It covers each new check
with a case that fails, the limits of the Cw match, the metal-area match, the least space, the
float tie and the factor of 2 just either side, the picks in either order, and each input
missing or garbled. The one listed miss is a run that a third net shields only in part. The bench
drops such a run whole, so the sidewall sums in the section above under-count partly shielded
neighbours.

## Not run

- The rest of the pytest suite was not run. `tests/test_cells.py` and `tests/test_lo_layout.py`
  were run for the two changed layout files, and give 6 failures in
  `test_summary_matches_case` (aquit_lo, aquit_lo_inv, aquit_lo_out, aquit_lo_ring,
  aquit_lo_stage, aquit_lo_stage_en). They fail the same way at 820eda5 without these changes,
  since the cell summaries of the cases were not written again after the resizes.
- No signoff run, DRC or LVS beyond the netgen comparison inside `make extracted`, which matched
  uniquely.
- No field solve of Metal1, which now carries most of the runs. Only Metal2 at 0.21 um has a hand
  value.
- No Miller factor is applied, and no ring was simulated with the artifact removed.
- The devices were simulated at tt, 27 C, with one set of held levels.

## Again on the drawn core (8b2ae14)

The same command, with `--name node-caps-final-2026-12-23`, on commit 8b2ae14: I1 and the gate
without dummies on A1 and A, and I2's PMOS at 2.14 um (layout sha256 1a079d5d7d61d588, Magic's
extraction f378815157fd592d, first 16). Every check held again, and the
extraction artifact is 0 on every node, since the two dummies that carried it are gone.

| node | devices, ngspice | wiring, Magic | total, ngspice and Magic |
|---|---|---|---|
| N1 | 7.31 | 3.25 | 10.56 |
| N2 | 7.00 | 2.78 | 9.78 |
| N3 | 6.94 | 3.53 | 10.47 |
| A1 | 6.95 | 2.70 | 9.65 |
| A | 8.75 | 5.95 | 14.70 |
| AL | 7.61 | 2.52 | 10.13 |
| AB | 9.63 | 3.28 | 12.91 |
| LO | 4.41 | 3.44 | 7.85 |
| LOB | 3.58 | 3.32 | 6.90 |

No Metal2 or Metal3 of these nodes runs at 0.21 um, so the estimate at the coupled-line
structure's hand value equals Magic's figure on every node. LO and LOB carry their 30 fF loads
beside these figures.
