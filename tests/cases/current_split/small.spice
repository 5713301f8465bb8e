** a reduced aquit_lo: lines of every part, lower case and a continuation among them
.subckt aquit_lo VDD VSS IREF EN CODE0 LO LOB
*.PININFO VDD:B VSS:B IREF:I EN:I CODE0:I LO:O LOB:O
XMIR IREF IREF VSS VSS sg13_lv_nmos w=1u l=2u ng=1 m=25
XMDR VG IREF VSS VSS sg13_lv_nmos w=1u l=2u ng=1 m=2
XMPB PB PB VDD VDD sg13_lv_pmos w=1u l=4u ng=1 m=1
XM2 VG BD BX VSS sg13_lv_nmos
+ w=2u l=0.5u ng=1 m=1
XRB BX VSS VSS rppd w=0.5e-6 l=67e-6 m=1 b=0
XDAC VDD VG OUT DUMP B0 BN0 aquit_lo_dac
XMMN OUT OUT VSS VSS sg13_lv_nmos w=0.72u l=0.25u ng=1 m=1
XMMP VBP VBP VDD VDD sg13_lv_pmos w=1.44u l=0.25u ng=1 m=1
X1 N3 EN N1 VBP OUT VDD VSS aquit_lo_stage_en
xd1 N1 ND1 vdd VSS aquit_lo_inv
XI1 N3 A1 VDD VSS aquit_lo_inv
XOUT A1 LO VDD VSS aquit_lo_inv
XMIN0P BN0 CODE0 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMIN0N BN0 CODE0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMIB0P B0 BN0 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMIB0N B0 BN0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
.ends

.subckt aquit_lo_inv IN OUT VDD VSS
XMN OUT IN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMP OUT IN VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
.ends
