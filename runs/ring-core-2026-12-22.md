# ring-core-2026-12-22

The ring of aquit_lo redrawn as one cell, aquit_lo_ring (`aquit/ring.py`, doc/lo.rst section
Ring core), in place of the six ring cells of the row, and the ring's devices resized in copies
of the block and its schematic. Branch ring-study. The core is commit 5a892bf (c5ee703 before the branch was rebased on main), and the
candidates were built by `benches/ring_scale.py` on that tree before the script was committed
unchanged in 5351f3b. The frequencies are from Magic's extraction as signoff makes it, with
parallel units merged (`make extracted`).

## Commands

    make layout && make extracted
    signoff run signoff/ringtry.toml --only drc,lvs
    .venv/bin/python benches/ring_core.py build/extracted/aquit_lo.merged.spice --folder ...
    .venv/bin/python benches/ring_scale.py NAME ... --jobs 4
    signoff sim signoff/lo.toml tune --corner ff_cold
    signoff sim signoff/lo.toml tune --corner ss_hot --out build/signoff/ringcore-ss
    signoff run signoff/lo.toml -j 4 --out build/signoff/ringcore-lo

`signoff/ringtry.toml` was a temporary configuration (lo.limits.toml, cells = ["aquit_lo"])
and is not committed. `benches/ring_scale.py` writes each candidate's block GDS with
`lo.lo(ring=...)`, a copy of `build/netlist/aquit_lo.spice` with the widths of the stages'
starving sources and switches (the EN switches of X1 with the switches) scaled, and a
configuration of its own under `build/ring_scale/NAME`, then runs DRC and LVS, `signoff
extract` and `aquit.merge` on them.

`benches/ring_core.py` runs five decks from `aquit.lo_deck.deck` on a merged extraction: EN
rises at 0, 10 ps step cap, 28 ns, f over 10 periods from 6 ns timed at ring node N1 crossing
0.6 V. The VDD current is the mean over the same periods, with IREF's 10 uA taken off. The
ring stages' and the loads' PMOS are fed through 0 V sources of their own, which gives their
share. Corners are those of signoff/lo.limits.toml (ff_cold with res bcs and IREF 10.2 uA,
ss_hot with res wcs and 9.8 uA). On the old layout this bench reads 0.879 and 0.669 GHz at the
two range conditions, where signoff/pending gives 0.876 and 0.668 GHz from signoff's tune
bench, timed at LO with its own step.

## Wiring on the ring nodes

Sum of the Cw lines on each node in `build/extracted/aquit_lo.spice` (Magic, fF):

| node | before (be4d06b) | after (5a892bf) | largest parts after |
|---|---|---|---|
| N1 | 21.72 | 3.53 | VDD 1.30, VSS 1.18, N3 0.35, ND1 0.31, N2 0.21 |
| N2 | 21.55 | 3.07 | VSS 1.04, VDD 1.00, ND2 0.34, N3 0.26, N1 0.21 |
| N3 | 23.28 | 3.61 | VSS 1.47, VDD 0.97, N1 0.35, N2 0.26, A1 0.15 |
| A1 | 22.59 | 18.93 | VSS 9.00, XOUT's node A 4.70, VDD 3.09, XOUT's node AL 0.90 |

The nodes are within 18 % of each other. N1 carried 24.14 fF in run node-caps-2026-12-22,
before the enable stage's pull-up was redrawn. Magic counts wiring over the n-well as
capacitance to VDD, and the PMOS side's lines lie inside the n-well ring. A1's wiring is mostly in aquit_lo_out, as before. The candidates below carry 3.05 to
3.88 fF a node.

## Checks

DRC and LVS of aquit_lo with the core pass (136 devices, 67 nets, circuits match uniquely).
The same GDS passed DRC, LVS and pex in the full lo run below, with the seven other cells of the
configuration. Every candidate passed DRC and LVS against its scaled schematic copy. The whole
pytest suite ran on 5351f3b: 806 passed, 4 xfailed, 1 skipped. The block is
433.4 x 269.5 um, and the core 18.2 x 17.4 um.

## Range points

f on the ring itself (GHz) and currents (uA). "Ring stages" is the current of the six stages'
PMOS (sources and EN pull-up), and "I1 and loads" that of the PMOS of I1, XD1 and XD2. Widths
are those of one stack side, NMOS and PMOS (source / switch, um). I1, the loads, the EN pull-up,
the DAC and the masters keep their size in every candidate.

| candidate | NMOS | PMOS | f code 0 ff_cold | f code 255 ss_hot | f code 0 tt | f code 255 tt | f code 128 tt | VDD at tt code 128 | ring stages | I1 and loads |
|---|---|---|---|---|---|---|---|---|---|---|
| old layout (be4d06b) | 2 / 0.5 | 4 / 1 | 0.669 | 0.879 | 0.617 | 1.067 | 0.921 | 463.1 | 110.0 | 54.8 |
| core (5a892bf) | 2 / 0.5 | 4 / 1 | 2.060 | 2.551 | 1.869 | 3.064 | 2.672 | 296.0 | 111.2 | 79.8 |
| switches_1.25 | 2 / 0.625 | 4 / 1.25 | 1.958 | 2.637 | 1.787 | 3.119 | 2.638 | 309.6 | 124.2 | 78.8 |
| switches_1.5 | 2 / 0.75 | 4 / 1.5 | 1.842 | 2.646 | 1.690 | 3.089 | 2.549 | 319.6 | 134.0 | 76.9 |
| switches_2 | 2 / 1 | 4 / 2 | 1.629 | 2.564 | 1.508 | 2.931 | 2.337 | 334.1 | 148.4 | 72.8 |
| all_1.2 | 2.4 / 0.6 | 4.8 / 1.2 | 2.298 | 2.797 | 2.082 | 3.355 | 2.940 | 322.0 | 135.3 | 83.7 |
| all_1.25 | 2.5 / 0.625 | 5 / 1.25 | 2.354 | 2.854 | 2.133 | 3.423 | 3.003 | 328.6 | 141.5 | 84.6 |
| all_1.5 | 3 / 0.75 | 6 / 1.5 | 2.589 | 3.087 | 2.343 | 3.701 | 3.262 | 362.1 | 172.3 | 88.2 |
| all_2 | 4 / 1 | 8 / 2 | 2.962 | 3.440 | 2.675 | 4.124 | 3.661 | 429.9 | 234.8 | 93.6 |
| sources_1.5 | 3 / 0.5 | 6 / 1 | 2.802 | 2.844 | 2.497 | 3.481 | 3.208 | 319.0 | 133.5 | 88.3 |
| sources_2 | 4 / 0.5 | 8 / 1 | 3.378 | 3.002 | 2.945 | 3.706 | 3.504 | 331.4 | 145.7 | 92.7 |
| sources_2_switches_1.5 | 4 / 0.75 | 8 / 1.5 | 3.216 | 3.339 | 2.873 | 4.057 | 3.716 | 388.3 | 196.4 | 95.1 |

The rows ask for at most 2.25 GHz at code 0 at ff_cold and at least 2.55 GHz at code 255 at
ss_hot, and the plan for 2.60 GHz at the top. On the ring with today's DAC:

- The core alone lies at the edge of range_high (2.551 GHz against 2.55, less than the 3 MHz
  between this bench and the tune bench on the old layout), meets range_low (2.060 GHz) and
  misses the plan's 2.60 GHz.
- switches_1.25 and switches_1.5 meet both rows and the plan's condition (1.958 and 2.637 GHz,
  1.842 and 2.646 GHz) for 13 and 23 uA more in the ring stages at tt code 128. At 2 times the
  switches the top falls again (2.564 GHz).
- Wider sources raise the current at every code by the mirror ratio, so code 0 at ff_cold
  moves past 2.25 GHz in every candidate that widens them. Where the switches stay as they are
  (sources_1.5, sources_2) code 255 at ss_hot gains least, and with sources 2 times wider it
  lies below code 0 at ff_cold. The top at ss_hot is held by the switches, not by the sources.
- The ring stages' current follows the DAC, as a starved ring should: 110.0 uA on the old
  layout and 111.2 uA on the core at tt code 128, while f rose 2.9 times.

None of this needs a change to the DAC. Among the candidates run, switches_1.25 is the one that
holds both rows and the plan's top at the least current. All of these figures are taken with
the chain not following the ring (below), so they may move once it does.

## After extraction, the output chain

LO does not cross VDD/2 on the extracted block with the core at any point, and in the
candidates only at ss_hot code 255 of switches_1.5 (LO swings -0.01 to 0.01 V in most runs).
I1's output A1 swings 0.06 to 0.90 V at code 0 at ff_cold and 0.29 to 0.87 V at code 255 at
ss_hot on the core, and XOUT's node A 0.81 to 1.21 V at tt code 0.
At ss_hot code 255, switches_1.5 gives LO 0.03 to 0.83 V, switches_2 holds LO at 1.19 to
1.21 V, and all_2 gives 0.02 to 0.25 V. The drawn phase splitter, with its extracted wiring,
cannot follow a ring at 1.5 GHz and more: Magic gives its nodes A, AL, AB, LO and LOB 25.3,
21.0, 16.2, 21.2 and 15.7 fF of wiring, and A1 18.9 fF. With every Cw on A1 scaled to a quarter
in a copy of the merged netlist, LO still swings only up to 0.32 V at tt code 0 and stays at 0 V
at ss_hot code 255, so A1 alone is not the cause.

Because of this, signoff's tune bench finds no oscillation in its probe run at code 0, at
ff_cold and at ss_hot (`signoff sim signoff/lo.toml tune`), and every row of the tune bench is
not measured there. The VDD currents above leave out the switching of the chain and of LO's and
LOB's 30 fF loads, so they are not the figure of the 400 uA row.

The full lo run on 5a892bf (`signoff run signoff/lo.toml -j 4`) gave:

SIGNOFF FAIL (22 minutes on 4 cores). DRC, LVS and pex pass on all eight cells, with aquit_lo
drawn with the core. Of the spec rows:

| row | result |
|---|---|
| range_low, range_high, monotonic, step, duty_lo_low, duty_lo_high, duty_lob_low, duty_lob_high, skew | not measured: no oscillation in the tune bench's probe run at code 0 (LO flat) |
| supply_current, frequency_crosscheck | not measured: the power bench finds no crossing of LO at code 128 in its trim |
| duty_mc_low, duty_mc_high, skew_mc | fail: no duty bench yet (open in signoff/pending) |
| drift | pass, 2.32629 GHz at ff_cold, 15 values from 2.3263 to 2.366 (2.313 to 2.403) |
| drift_mc | pass, 2.31631 GHz at ff_cold sample 9, 30 values from 2.3163 to 2.3616 |
| carry_monotonic | pass, 4.47097 MHz at tt |
| carry_monotonic_mc | pass, 2.582661 MHz at ss_hot sample 6 |
| carry_step_mc | pass, 9.545134 MHz at ff_cold sample 5 (at most 10) |
| corners | pass |

range_low, monotonic, step, duty_lo_high and duty_lob_low are not in signoff/pending, so the
verdict is FAIL, not OPEN, which the Makefile's signoff target counts as a failure. The drift and carry benches time
the ring at A1, which still crosses VDD/2, so their rows measure the ring and not LO. The
stretch rows were not measured either: pushing and startup find no crossing of LO, and the
jitter bench stops before simulating, because it looks for X1 to X3 as instances of the stage
cells, which a flat extraction does not have (a limit of the bench on any extracted netlist,
not of this layout).

## Not run

- No DAC re-centring and no change to the masters; every candidate keeps today's DAC.
- sf and fs, the carry, drift, power, pushing, startup and jitter benches on the candidates, and
  mismatch.
- The tune bench could not measure the range on this branch (above); the range points are from
  `benches/ring_core.py` at N1.
- No candidate was committed as the schematic or the block; the block and xschem/aquit_lo.sch
  keep the 2 / 0.5 and 4 / 1 um stages.
- The devices' share of the node capacitance was not tabulated for the core.
