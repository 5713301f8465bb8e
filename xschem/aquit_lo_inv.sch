v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 20 70 20 50 {lab=OUT}
N 20 130 20 150 {lab=VSS}
N -20 100 -40 100 {lab=IN}
N 20 100 60 100 {lab=VSS}
N 20 -130 20 -150 {lab=VDD}
N 20 -70 20 -50 {lab=OUT}
N -20 -100 -40 -100 {lab=IN}
N 20 -100 60 -100 {lab=VDD}
C {devices/ipin.sym} -400 -100 0 0 {name=p1 lab=IN}
C {devices/opin.sym} -400 -60 0 0 {name=p2 lab=OUT}
C {devices/iopin.sym} -400 -20 0 1 {name=p3 lab=VDD}
C {devices/iopin.sym} -400 20 0 1 {name=p4 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=MN
l=0.13u
w=0.52u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 50 0 1 {name=l1 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 20 150 0 1 {name=l2 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -40 100 0 0 {name=l3 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 60 100 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=MP
l=0.13u
w=1.16u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -150 0 1 {name=l5 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 -50 0 1 {name=l6 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} -40 -100 0 0 {name=l7 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 60 -100 0 1 {name=l8 sig_type=std_logic lab=VDD}
