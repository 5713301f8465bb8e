# msb-halved-2026-12-21

The fault msb_starving_halved at schematic level, ahead of its layout patch: a copy of the
tree of lo-2026-12-21 with the 16 instances of tap 7 in xschem/aquit_lo_dac.sch set from
m=8 to m=4 (64 units instead of 128), netlisted with `make netlist`, then

    signoff sim signoff/lo.toml tune --schematic --corner ss_hot
    signoff sim signoff/lo.toml carry --schematic --corner ss_hot --samples 0

| figure | normal (lo-2026-12-21) | MSB halved |
|---|---|---|
| tune f at code 255, ss_hot (GHz) | 2.8227 | 2.7119 |
| tune smallest step, ss_hot (MHz) | 1.45 | -264.67 |
| tune largest step, ss_hot (MHz) | 7.46 | 7.40 |
| carry smallest step, ss_hot, no mismatch (MHz) | | -264.67 |

range_high (at least 2.55 GHz) still passes with the fault, so that fault entry will escape;
the monotonic rows fail, as they should.
