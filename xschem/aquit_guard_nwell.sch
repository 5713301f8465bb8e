v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {n-well ring around M1} -200 -240 0 0 0.3 0.3 {}
T {dummies} -200 230 0 0 0.4 0.4 {}
N 20 30 20 80 {lab=D}
N 20 80 240 80 {lab=D}
N 20 -30 20 -80 {lab=S}
N 20 -80 240 -80 {lab=S}
N -200 0 -20 0 {lab=G}
N 20 0 120 0 {lab=VDD}
N -200 -160 -140 -160 {lab=VDD}
N -20 340 -40 340 {lab=VDD}
N 20 340 120 340 {lab=VDD}
N 20 310 20 290 {lab=S}
N 20 370 20 390 {lab=S}
N 280 340 260 340 {lab=VDD}
N 320 340 420 340 {lab=VDD}
N 320 310 320 290 {lab=D}
N 320 370 320 390 {lab=D}
C {devices/iopin.sym} 240 80 0 0 {name=p1 lab=D}
C {devices/ipin.sym} -200 0 0 0 {name=p2 lab=G}
C {devices/iopin.sym} 240 -80 0 0 {name=p3 lab=S}
C {devices/iopin.sym} -200 -160 0 1 {name=p4 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 340 0 0 {name=MD1
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 340 0 0 {name=MD2
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 120 0 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -140 -160 0 1 {name=l2 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -40 340 0 0 {name=l3 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 120 340 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 290 0 1 {name=l5 sig_type=std_logic lab=S}
C {devices/lab_pin.sym} 20 390 0 1 {name=l6 sig_type=std_logic lab=S}
C {devices/lab_pin.sym} 260 340 0 0 {name=l7 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 420 340 0 1 {name=l8 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 320 290 0 1 {name=l9 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 320 390 0 1 {name=l10 sig_type=std_logic lab=D}
