* made-up schematic of the tiny layout
.subckt aquit_lo A VSS
X0 A A D VSS sg13_lv_nmos w=0.5u l=0.3u
X1 B C E VSS sg13_lv_nmos w=0.5u l=0.13u
.ends
