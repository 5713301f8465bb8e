v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dummies} -200 310 0 0 0.4 0.4 {}
N 20 -200 20 -150 {lab=VDD}
N 20 -120 120 -120 {lab=VDD}
N 120 -200 120 -120 {lab=VDD}
N 20 150 20 200 {lab=VSS}
N 20 120 120 120 {lab=VSS}
N 120 120 120 200 {lab=VSS}
N -40 -120 -20 -120 {lab=IN}
N -40 -120 -40 0 {lab=IN}
N -40 120 -20 120 {lab=IN}
N -40 0 -40 120 {lab=IN}
N 20 -90 20 0 {lab=OUT}
N 20 0 20 90 {lab=OUT}
N 320 -200 320 -150 {lab=VDD}
N 320 -120 420 -120 {lab=VDD}
N 420 -200 420 -120 {lab=VDD}
N 320 150 320 200 {lab=VSS}
N 320 120 420 120 {lab=VSS}
N 420 120 420 200 {lab=VSS}
N 260 -120 280 -120 {lab=IN}
N 260 -120 260 0 {lab=IN}
N 260 120 280 120 {lab=IN}
N 260 0 260 120 {lab=IN}
N 320 -90 320 0 {lab=OUT}
N 320 0 320 90 {lab=OUT}
N 320 -200 420 -200 {lab=VDD}
N 320 200 420 200 {lab=VSS}
N -200 0 -40 0 {lab=IN}
N 20 0 60 0 {lab=OUT}
N 240 0 260 0 {lab=IN}
N 320 0 540 0 {lab=OUT}
N -40 420 -20 420 {lab=VSS}
N 20 420 120 420 {lab=VSS}
N 20 370 20 390 {lab=VSS}
N 20 450 20 470 {lab=VSS}
N 260 420 280 420 {lab=VSS}
N 320 420 420 420 {lab=VSS}
N 320 370 320 390 {lab=VSS}
N 320 450 320 470 {lab=VSS}
N 560 420 580 420 {lab=VDD}
N 620 420 720 420 {lab=VDD}
N 620 370 620 390 {lab=VDD}
N 620 450 620 470 {lab=VDD}
N 860 420 880 420 {lab=VDD}
N 920 420 1020 420 {lab=VDD}
N 920 370 920 390 {lab=VDD}
N 920 450 920 470 {lab=VDD}
N -200 -200 20 -200 {lab=VDD}
N 20 -200 120 -200 {lab=VDD}
N -200 200 20 200 {lab=VSS}
N 20 200 120 200 {lab=VSS}
N 120 -200 320 -200 {lab=VDD}
N 120 200 320 200 {lab=VSS}
C {devices/ipin.sym} -200 0 0 0 {name=p1 lab=IN}
C {devices/opin.sym} 540 0 0 0 {name=p2 lab=OUT}
C {devices/iopin.sym} -200 -200 0 1 {name=p3 lab=VDD}
C {devices/iopin.sym} -200 200 0 1 {name=p4 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 120 0 0 {name=MN1
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 120 0 0 {name=MN2
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -120 0 0 {name=MP1
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -120 0 0 {name=MP2
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 420 0 0 {name=MND1
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 420 0 0 {name=MND2
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 420 0 0 {name=MPD1
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 420 0 0 {name=MPD2
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 60 0 0 1 {name=l1 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 240 0 0 0 {name=l2 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} -40 420 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 120 420 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 370 0 1 {name=l5 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 470 0 1 {name=l6 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 260 420 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 420 420 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 320 370 0 1 {name=l9 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 320 470 0 1 {name=l10 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 560 420 0 0 {name=l11 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 720 420 0 1 {name=l12 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 620 370 0 1 {name=l13 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 620 470 0 1 {name=l14 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 860 420 0 0 {name=l15 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1020 420 0 1 {name=l16 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 920 370 0 1 {name=l17 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 920 470 0 1 {name=l18 sig_type=std_logic lab=VDD}
