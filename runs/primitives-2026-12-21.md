# primitives-2026-12-21

`signoff run signoff/primitives.toml` on the tree of the commit that adds the mirror array and
the matched pair, followed by `signoff sim signoff/primitives.toml mirror --samples 20` for the
figures that no row holds. Both simulate the netlists that Magic extracted from the layouts.
The table is signoff's spec/table.md of that run.

Verdict: SIGNOFF OPEN (drc, lvs and pex pass on all six cells; spec open on link_resistance only).

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| intact rsil fuse link, after extraction | at most 100 |  | ohm |  |  |  | not measured |
| largest DNL of the 8-bit binary-weighted mirror array, after extraction | at most 0.5 | 0.0015524 | LSB | ss_hot | 0.00059225 | 0.0015524 | met |
| smallest DNL of the 8-bit binary-weighted mirror array, after extraction | at least -0.5 | -0.12295 | LSB | ss_hot | -0.12295 | -0.068718 | met |
| mirror array DNL under mismatch | at most 0.5 | 0.11011 | LSB | tt, 3sigma of 20 samples | -0.036459 | 0.11011 | met (stretch) |
| input offset of the matched pair test cell | at most 2 | 1.2466 | mV | tt, sigma of 30 samples | 1.2466 | 1.2466 | met (stretch) |

Mirror bench figures of the same netlist:

| corner | LSB (nA) | code 255 (uA) | DNL max | DNL min | INL max | INL min |
|---|---|---|---|---|---|---|
| tt | 98.05 | 25.00 | 0.0010 | -0.087 | 0.043 | -0.043 |
| ss_hot | 98.85 | 25.21 | 0.0016 | -0.123 | 0.062 | -0.061 |
| ff_cold | 97.39 | 24.84 | 0.0006 | -0.069 | 0.034 | -0.034 |
| tt, 20 samples | 97.63 to 98.45 | 24.90 to 25.10 | 0.006 to 0.103 | -0.171 to -0.037 | 0.041 to 0.104 | -0.104 to -0.041 |

Areas: aquit_mirror_array 50430 um2, aquit_pair 148.9 um2.
