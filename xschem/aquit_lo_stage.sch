v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dummies} -200 470 0 0 0.4 0.4 {}
N 20 -340 20 -300 {lab=VDD}
N 20 300 20 340 {lab=VSS}
N 20 -240 20 -180 {lab=XPA}
N 20 180 20 240 {lab=XNA}
N 20 -270 140 -270 {lab=VDD}
N 20 -150 140 -150 {lab=VDD}
N 140 -270 140 -150 {lab=VDD}
N 140 -340 140 -270 {lab=VDD}
N 20 270 140 270 {lab=VSS}
N 20 150 140 150 {lab=VSS}
N 140 150 140 270 {lab=VSS}
N 140 270 140 340 {lab=VSS}
N -40 -150 -20 -150 {lab=IN}
N -40 -150 -40 0 {lab=IN}
N -40 150 -20 150 {lab=IN}
N -40 0 -40 150 {lab=IN}
N 20 -120 20 0 {lab=OUT}
N 20 0 20 120 {lab=OUT}
N 380 -340 380 -300 {lab=VDD}
N 380 300 380 340 {lab=VSS}
N 380 -240 380 -180 {lab=XPB}
N 380 180 380 240 {lab=XNB}
N 380 -270 500 -270 {lab=VDD}
N 380 -150 500 -150 {lab=VDD}
N 500 -270 500 -150 {lab=VDD}
N 500 -340 500 -270 {lab=VDD}
N 380 270 500 270 {lab=VSS}
N 380 150 500 150 {lab=VSS}
N 500 150 500 270 {lab=VSS}
N 500 270 500 340 {lab=VSS}
N 320 -150 340 -150 {lab=IN}
N 320 -150 320 0 {lab=IN}
N 320 150 340 150 {lab=IN}
N 320 0 320 150 {lab=IN}
N 380 -120 380 0 {lab=OUT}
N 380 0 380 120 {lab=OUT}
N -200 0 -40 0 {lab=IN}
N -200 -270 -20 -270 {lab=VBP}
N -200 270 -20 270 {lab=VBN}
N 20 0 60 0 {lab=OUT}
N 300 0 320 0 {lab=IN}
N 320 -270 340 -270 {lab=VBP}
N 320 270 340 270 {lab=VBN}
N 380 0 600 0 {lab=OUT}
N 380 -340 500 -340 {lab=VDD}
N 380 340 500 340 {lab=VSS}
N -40 580 -20 580 {lab=VDD}
N 20 580 120 580 {lab=VDD}
N 20 530 20 550 {lab=VDD}
N 20 610 20 630 {lab=VDD}
N 260 580 280 580 {lab=VDD}
N 320 580 420 580 {lab=VDD}
N 320 530 320 550 {lab=VDD}
N 320 610 320 630 {lab=VDD}
N 560 580 580 580 {lab=VSS}
N 620 580 720 580 {lab=VSS}
N 620 530 620 550 {lab=VSS}
N 620 610 620 630 {lab=VSS}
N 860 580 880 580 {lab=VSS}
N 920 580 1020 580 {lab=VSS}
N 920 530 920 550 {lab=VSS}
N 920 610 920 630 {lab=VSS}
N -200 -340 20 -340 {lab=VDD}
N -200 340 20 340 {lab=VSS}
N 20 -340 140 -340 {lab=VDD}
N 20 340 140 340 {lab=VSS}
N 140 -340 380 -340 {lab=VDD}
N 140 340 380 340 {lab=VSS}
C {devices/ipin.sym} -200 0 0 0 {name=p1 lab=IN}
C {devices/opin.sym} 600 0 0 0 {name=p2 lab=OUT}
C {devices/ipin.sym} -200 -270 0 0 {name=p3 lab=VBP}
C {devices/ipin.sym} -200 270 0 0 {name=p4 lab=VBN}
C {devices/iopin.sym} -200 -340 0 1 {name=p5 lab=VDD}
C {devices/iopin.sym} -200 340 0 1 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -270 0 0 {name=MP1A
l=0.13u
w=4.4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -150 0 0 {name=MP2A
l=0.13u
w=1.1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 -270 0 0 {name=MP1B
l=0.13u
w=4.4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 -150 0 0 {name=MP2B
l=0.13u
w=1.1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 270 0 0 {name=MN1A
l=0.13u
w=2.2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 150 0 0 {name=MN2A
l=0.13u
w=0.55u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 270 0 0 {name=MN1B
l=0.13u
w=2.2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 150 0 0 {name=MN2B
l=0.13u
w=0.55u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 580 0 0 {name=MPD1
l=0.13u
w=4.4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 580 0 0 {name=MPD2
l=0.13u
w=4.4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 580 0 0 {name=MND1
l=0.13u
w=2.2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 580 0 0 {name=MND2
l=0.13u
w=2.2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -210 0 1 {name=l1 sig_type=std_logic lab=XPA}
C {devices/lab_pin.sym} 20 210 0 1 {name=l2 sig_type=std_logic lab=XNA}
C {devices/lab_pin.sym} 380 -210 0 1 {name=l3 sig_type=std_logic lab=XPB}
C {devices/lab_pin.sym} 380 210 0 1 {name=l4 sig_type=std_logic lab=XNB}
C {devices/lab_pin.sym} 60 0 0 1 {name=l5 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 300 0 0 0 {name=l6 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 320 -270 0 0 {name=l7 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 320 270 0 0 {name=l8 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} -40 580 0 0 {name=l9 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 120 580 0 1 {name=l10 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 530 0 1 {name=l11 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 630 0 1 {name=l12 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 260 580 0 0 {name=l13 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 420 580 0 1 {name=l14 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 320 530 0 1 {name=l15 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 320 630 0 1 {name=l16 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 560 580 0 0 {name=l17 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 720 580 0 1 {name=l18 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 620 530 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 620 630 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 860 580 0 0 {name=l21 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1020 580 0 1 {name=l22 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 920 530 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 920 630 0 1 {name=l24 sig_type=std_logic lab=VSS}
