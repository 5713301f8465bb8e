v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dummies} -200 230 0 0 0.4 0.4 {}
N 20 0 120 0 {lab=VSS}
N 20 -30 20 -80 {lab=DA}
N 20 30 20 80 {lab=S}
N 620 0 520 0 {lab=VSS}
N 620 -30 620 -80 {lab=DB}
N 620 30 620 80 {lab=S}
N 880 0 780 0 {lab=VSS}
N 880 -30 880 -80 {lab=DB}
N 880 30 880 80 {lab=S}
N 280 0 380 0 {lab=VSS}
N 280 -30 280 -80 {lab=DA}
N 280 30 280 80 {lab=S}
N -200 -80 20 -80 {lab=DA}
N 20 -80 280 -80 {lab=DA}
N 620 -80 880 -80 {lab=DB}
N 880 -80 1100 -80 {lab=DB}
N -200 80 20 80 {lab=S}
N 20 80 280 80 {lab=S}
N 280 80 620 80 {lab=S}
N 620 80 880 80 {lab=S}
N -200 0 -20 0 {lab=GA}
N 1100 0 920 0 {lab=GB}
N 240 0 220 0 {lab=GA}
N 660 0 680 0 {lab=GB}
N -200 160 -140 160 {lab=VSS}
N -20 340 -40 340 {lab=VSS}
N 20 340 120 340 {lab=VSS}
N 20 310 20 290 {lab=DA}
N 20 370 20 390 {lab=DA}
N 280 340 260 340 {lab=VSS}
N 320 340 420 340 {lab=VSS}
N 320 310 320 290 {lab=DA}
N 320 370 320 390 {lab=DA}
C {devices/iopin.sym} -200 -80 0 1 {name=p1 lab=DA}
C {devices/iopin.sym} 1100 -80 0 0 {name=p2 lab=DB}
C {devices/ipin.sym} -200 0 0 0 {name=p3 lab=GA}
C {devices/ipin.sym} 1100 0 0 1 {name=p4 lab=GB}
C {devices/iopin.sym} -200 80 0 1 {name=p5 lab=S}
C {devices/iopin.sym} -200 160 0 1 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MA1
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 0 0 1 {name=MB1
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 1 {name=MB2
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 0 0 0 {name=MA2
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 340 0 0 {name=MD1
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 340 0 0 {name=MD2
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 120 0 0 1 {name=l1 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 520 0 0 0 {name=l2 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 780 0 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 380 0 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 0 0 0 {name=l5 sig_type=std_logic lab=GA}
C {devices/lab_pin.sym} 680 0 0 1 {name=l6 sig_type=std_logic lab=GB}
C {devices/lab_pin.sym} -140 160 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -40 340 0 0 {name=l8 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 120 340 0 1 {name=l9 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 290 0 1 {name=l10 sig_type=std_logic lab=DA}
C {devices/lab_pin.sym} 20 390 0 1 {name=l11 sig_type=std_logic lab=DA}
C {devices/lab_pin.sym} 260 340 0 0 {name=l12 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 420 340 0 1 {name=l13 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 320 290 0 1 {name=l14 sig_type=std_logic lab=DA}
C {devices/lab_pin.sym} 320 390 0 1 {name=l15 sig_type=std_logic lab=DA}
