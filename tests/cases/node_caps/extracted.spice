* made-up extraction of a tiny layout for tests/test_node_caps.py, in the form signoff writes
.subckt aquit_lo A VSS
X0 a a d VSS sg13_lv_nmos ad=0.55p pd=2.7u as=0.55p ps=2.7u w=0.5u l=0.3u pre_layout=0
X1 b c e VSS sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=0.5u l=0.13u pre_layout=0
Cw0 VSS a 1e-15
Cw1 a b 2.2767e-15
Cw2 a c 3e-16
Cw3 a e 5e-17
Cw4 a d 1e-17
Cw5 b e 1e-15
.ends
