* made-up schematic of the tiny layout
.subckt aquit_lo A VSS
.ends
