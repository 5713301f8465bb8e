** a reduced aquit_lo: every bias device, a DAC of two bits, one ring stage
.subckt aquit_lo VDD VSS IREF EN CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 CODE7 LO LOB
XMIR IREF IREF VSS VSS sg13_lv_nmos w=1u l=2u ng=1 m=25
XMDR VG IREF VSS VSS sg13_lv_nmos w=1u l=2u ng=1 m=2
XDAC VDD VG OUT DUMP B0 B1 BN0 BN1 aquit_lo_dac
XMMN OUT OUT VSS VSS sg13_lv_nmos w=0.7u l=0.3u ng=1 m=1
XMDN DUMP DUMP VSS VSS sg13_lv_nmos w=0.7u l=0.3u ng=1 m=1
XMMC VBP OUT VSS VSS sg13_lv_nmos w=0.7u l=0.3u ng=1 m=1
XMMP VBP VBP VDD VDD sg13_lv_pmos w=1.4u l=0.3u ng=1 m=1
X1 N3 EN N1 VBP OUT VDD VSS aquit_lo_stage_en
XMIN0P BN0 CODE0 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMB1 PB IREF VSS VSS sg13_lv_nmos w=1u l=2u ng=1 m=1
XMPB PB PB VDD VDD sg13_lv_pmos w=1u l=4u ng=1 m=1
XMPS BD PB VDD VDD sg13_lv_pmos w=1u l=4u ng=1 m=1
XM1 BD BX VSS VSS sg13_lv_nmos w=1u l=1u ng=1 m=1
XM2 VG BD BX VSS sg13_lv_nmos
+ w=2u l=0.5u ng=1 m=1
XRB BX VSS VSS rppd w=0.5e-6 l=67e-6 m=1 b=0
.ends

.subckt aquit_lo_dac VDD VG OUT DUMP B0 B1 BN0 BN1
XR VG VG VDD VDD sg13_lv_pmos w=1u l=30u ng=1 m=8
XBASE_0 OUT VG VDD VDD sg13_lv_pmos w=1u l=30u ng=1 m=8
XBASE_1 OUT VG VDD VDD sg13_lv_pmos w=1u l=30u ng=1 m=8
XU0 T0 VG VDD VDD sg13_lv_pmos w=1u l=30u ng=1 m=1
XD0 T0 VDD VDD VDD sg13_lv_pmos w=1u l=30u ng=1 m=1
XU1_0 T1 VG VDD VDD sg13_lv_pmos w=1u l=30u ng=1 m=1
XU1_1 T1 VG VDD VDD sg13_lv_pmos w=1u l=30u ng=1 m=1
XSO0 OUT BN0 T0 VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XSD0 DUMP B0 T0 VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XSO1 OUT BN1 T1 VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XSD1 DUMP B1 T1 VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XSE0A OUT VDD OUT VDD sg13_lv_pmos w=8u l=0.13u ng=1 m=1
.ends

.subckt aquit_lo_stage_en IN EN OUT VBP VBN VDD VSS
XMP1A XPA VBP VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1 m=1
XMN1A XNA VBN VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
.ends
