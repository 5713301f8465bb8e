v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {stack A} -100 -560 0 0 0.4 0.4 {}
T {stack B} 300 -560 0 0 0.4 0.4 {}
T {enable pull-up} 700 -560 0 0 0.4 0.4 {}
N 20 -430 20 -450 {lab=VDD}
N 20 -370 20 -350 {lab=XPA}
N -20 -400 -40 -400 {lab=VBP}
N 20 -400 60 -400 {lab=VDD}
N 20 -250 20 -270 {lab=XPA}
N 20 -190 20 -170 {lab=OUT}
N -20 -220 -40 -220 {lab=IN}
N 20 -220 60 -220 {lab=VDD}
N 420 -250 420 -270 {lab=XPB}
N 420 -190 420 -170 {lab=OUT}
N 380 -220 360 -220 {lab=IN}
N 420 -220 460 -220 {lab=VDD}
N 420 -430 420 -450 {lab=VDD}
N 420 -370 420 -350 {lab=XPB}
N 380 -400 360 -400 {lab=VBP}
N 420 -400 460 -400 {lab=VDD}
N 820 -250 820 -270 {lab=VDD}
N 820 -190 820 -170 {lab=OUT}
N 780 -220 760 -220 {lab=EN}
N 820 -220 860 -220 {lab=VDD}
N 20 470 20 450 {lab=XNA}
N 20 530 20 550 {lab=VSS}
N -20 500 -40 500 {lab=VBN}
N 20 500 60 500 {lab=VSS}
N 20 290 20 270 {lab=XEA}
N 20 350 20 370 {lab=XNA}
N -20 320 -40 320 {lab=EN}
N 20 320 60 320 {lab=VSS}
N 20 110 20 90 {lab=OUT}
N 20 170 20 190 {lab=XEA}
N -20 140 -40 140 {lab=IN}
N 20 140 60 140 {lab=VSS}
N 420 110 420 90 {lab=OUT}
N 420 170 420 190 {lab=XEB}
N 380 140 360 140 {lab=IN}
N 420 140 460 140 {lab=VSS}
N 420 290 420 270 {lab=XEB}
N 420 350 420 370 {lab=XNB}
N 380 320 360 320 {lab=EN}
N 420 320 460 320 {lab=VSS}
N 420 470 420 450 {lab=XNB}
N 420 530 420 550 {lab=VSS}
N 380 500 360 500 {lab=VBN}
N 420 500 460 500 {lab=VSS}
C {devices/ipin.sym} -600 -400 0 0 {name=p1 lab=IN}
C {devices/ipin.sym} -600 -360 0 0 {name=p2 lab=EN}
C {devices/opin.sym} -600 -320 0 0 {name=p3 lab=OUT}
C {devices/ipin.sym} -600 -280 0 0 {name=p4 lab=VBP}
C {devices/ipin.sym} -600 -240 0 0 {name=p5 lab=VBN}
C {devices/iopin.sym} -600 -200 0 1 {name=p6 lab=VDD}
C {devices/iopin.sym} -600 -160 0 1 {name=p7 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -400 0 0 {name=MP1A
l=0.13u
w=4.4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -450 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 -350 0 1 {name=l2 sig_type=std_logic lab=XPA}
C {devices/lab_pin.sym} -40 -400 0 0 {name=l3 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 60 -400 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -220 0 0 {name=MP2A
l=0.13u
w=1.1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -270 0 1 {name=l5 sig_type=std_logic lab=XPA}
C {devices/lab_pin.sym} 20 -170 0 1 {name=l6 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} -40 -220 0 0 {name=l7 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 60 -220 0 1 {name=l8 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -220 0 0 {name=MP2B
l=0.13u
w=1.1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -270 0 1 {name=l9 sig_type=std_logic lab=XPB}
C {devices/lab_pin.sym} 420 -170 0 1 {name=l10 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 360 -220 0 0 {name=l11 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 460 -220 0 1 {name=l12 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -400 0 0 {name=MP1B
l=0.13u
w=4.4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -450 0 1 {name=l13 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 420 -350 0 1 {name=l14 sig_type=std_logic lab=XPB}
C {devices/lab_pin.sym} 360 -400 0 0 {name=l15 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 460 -400 0 1 {name=l16 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -220 0 0 {name=MPE
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 820 -270 0 1 {name=l17 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 820 -170 0 1 {name=l18 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 760 -220 0 0 {name=l19 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 860 -220 0 1 {name=l20 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 500 0 0 {name=MN1A
l=0.13u
w=2.2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 450 0 1 {name=l21 sig_type=std_logic lab=XNA}
C {devices/lab_pin.sym} 20 550 0 1 {name=l22 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -40 500 0 0 {name=l23 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 60 500 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 320 0 0 {name=MNEA
l=0.13u
w=0.55u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 270 0 1 {name=l25 sig_type=std_logic lab=XEA}
C {devices/lab_pin.sym} 20 370 0 1 {name=l26 sig_type=std_logic lab=XNA}
C {devices/lab_pin.sym} -40 320 0 0 {name=l27 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 60 320 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 140 0 0 {name=MN2A
l=0.13u
w=0.55u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 90 0 1 {name=l29 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 20 190 0 1 {name=l30 sig_type=std_logic lab=XEA}
C {devices/lab_pin.sym} -40 140 0 0 {name=l31 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 60 140 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 140 0 0 {name=MN2B
l=0.13u
w=0.55u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 420 90 0 1 {name=l33 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 420 190 0 1 {name=l34 sig_type=std_logic lab=XEB}
C {devices/lab_pin.sym} 360 140 0 0 {name=l35 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 460 140 0 1 {name=l36 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 320 0 0 {name=MNEB
l=0.13u
w=0.55u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 420 270 0 1 {name=l37 sig_type=std_logic lab=XEB}
C {devices/lab_pin.sym} 420 370 0 1 {name=l38 sig_type=std_logic lab=XNB}
C {devices/lab_pin.sym} 360 320 0 0 {name=l39 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 460 320 0 1 {name=l40 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 500 0 0 {name=MN1B
l=0.13u
w=2.2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 420 450 0 1 {name=l41 sig_type=std_logic lab=XNB}
C {devices/lab_pin.sym} 420 550 0 1 {name=l42 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 360 500 0 0 {name=l43 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 460 500 0 1 {name=l44 sig_type=std_logic lab=VSS}
