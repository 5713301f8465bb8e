v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {common centroid A B B A A B B A, a dummy at each end} 0 180 0 0 0.4 0.4 {}
N 20 -30 20 -70 {lab=D1}
N -20 0 -60 0 {lab=VSS}
N 20 0 80 0 {lab=VSS}
N 20 30 20 70 {lab=D1}
N 260 -30 260 -70 {lab=D1}
N 220 0 180 0 {lab=G1}
N 260 0 320 0 {lab=VSS}
N 260 30 260 90 {lab=S}
N 500 -30 500 -70 {lab=D2}
N 460 0 420 0 {lab=G2}
N 500 0 560 0 {lab=VSS}
N 500 30 500 90 {lab=S}
N 740 -30 740 -70 {lab=D2}
N 700 0 660 0 {lab=G2}
N 740 0 800 0 {lab=VSS}
N 740 30 740 90 {lab=S}
N 980 -30 980 -70 {lab=D1}
N 940 0 900 0 {lab=G1}
N 980 0 1040 0 {lab=VSS}
N 980 30 980 90 {lab=S}
N 1220 -30 1220 -70 {lab=D1}
N 1180 0 1140 0 {lab=G1}
N 1220 0 1280 0 {lab=VSS}
N 1220 30 1220 90 {lab=S}
N 1460 -30 1460 -70 {lab=D2}
N 1420 0 1380 0 {lab=G2}
N 1460 0 1520 0 {lab=VSS}
N 1460 30 1460 90 {lab=S}
N 1700 -30 1700 -70 {lab=D2}
N 1660 0 1620 0 {lab=G2}
N 1700 0 1760 0 {lab=VSS}
N 1700 30 1700 90 {lab=S}
N 1940 -30 1940 -70 {lab=D1}
N 1900 0 1860 0 {lab=G1}
N 1940 0 2000 0 {lab=VSS}
N 1940 30 1940 90 {lab=S}
N 2180 -30 2180 -70 {lab=D1}
N 2140 0 2100 0 {lab=VSS}
N 2180 0 2240 0 {lab=VSS}
N 2180 30 2180 70 {lab=D1}
N 260 90 500 90 {lab=S}
N 500 90 740 90 {lab=S}
N 740 90 980 90 {lab=S}
N 980 90 1220 90 {lab=S}
N 1220 90 1460 90 {lab=S}
N 1460 90 1700 90 {lab=S}
N 1700 90 1940 90 {lab=S}
C {devices/iopin.sym} -240 -160 0 1 {name=p1 lab=D1}
C {devices/iopin.sym} -240 -100 0 1 {name=p2 lab=D2}
C {devices/ipin.sym} -240 -40 0 0 {name=p3 lab=G1}
C {devices/ipin.sym} -240 20 0 0 {name=p4 lab=G2}
C {devices/iopin.sym} -240 80 0 1 {name=p5 lab=S}
C {devices/iopin.sym} -240 140 0 1 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MD1
l=1u
w=5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -70 0 1 {name=l1 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} -60 0 0 0 {name=l2 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 80 0 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 70 0 1 {name=l4 sig_type=std_logic lab=D1}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 0 0 0 {name=MA1
l=1u
w=5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 260 -70 0 1 {name=l5 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} 180 0 0 0 {name=l6 sig_type=std_logic lab=G1}
C {devices/lab_pin.sym} 320 0 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 0 0 0 {name=MB1
l=1u
w=5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 500 -70 0 1 {name=l8 sig_type=std_logic lab=D2}
C {devices/lab_pin.sym} 420 0 0 0 {name=l9 sig_type=std_logic lab=G2}
C {devices/lab_pin.sym} 560 0 0 1 {name=l10 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 0 0 0 {name=MB2
l=1u
w=5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 740 -70 0 1 {name=l11 sig_type=std_logic lab=D2}
C {devices/lab_pin.sym} 660 0 0 0 {name=l12 sig_type=std_logic lab=G2}
C {devices/lab_pin.sym} 800 0 0 1 {name=l13 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 0 0 0 {name=MA2
l=1u
w=5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 980 -70 0 1 {name=l14 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} 900 0 0 0 {name=l15 sig_type=std_logic lab=G1}
C {devices/lab_pin.sym} 1040 0 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MA3
l=1u
w=5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 -70 0 1 {name=l17 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} 1140 0 0 0 {name=l18 sig_type=std_logic lab=G1}
C {devices/lab_pin.sym} 1280 0 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 0 0 0 {name=MB3
l=1u
w=5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1460 -70 0 1 {name=l20 sig_type=std_logic lab=D2}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l21 sig_type=std_logic lab=G2}
C {devices/lab_pin.sym} 1520 0 0 1 {name=l22 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 0 0 0 {name=MB4
l=1u
w=5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1700 -70 0 1 {name=l23 sig_type=std_logic lab=D2}
C {devices/lab_pin.sym} 1620 0 0 0 {name=l24 sig_type=std_logic lab=G2}
C {devices/lab_pin.sym} 1760 0 0 1 {name=l25 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 0 0 0 {name=MA4
l=1u
w=5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1940 -70 0 1 {name=l26 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} 1860 0 0 0 {name=l27 sig_type=std_logic lab=G1}
C {devices/lab_pin.sym} 2000 0 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 0 0 0 {name=MD2
l=1u
w=5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2180 -70 0 1 {name=l29 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} 2100 0 0 0 {name=l30 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2240 0 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2180 70 0 1 {name=l32 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} 260 90 0 0 {name=l33 sig_type=std_logic lab=S}
