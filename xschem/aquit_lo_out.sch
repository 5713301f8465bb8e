v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 20 120 20 100 {lab=A}
N 20 180 20 200 {lab=VSS}
N -20 150 -40 150 {lab=IN}
N 20 150 60 150 {lab=VSS}
N 20 -180 20 -200 {lab=VDD}
N 20 -120 20 -100 {lab=A}
N -20 -150 -40 -150 {lab=IN}
N 20 -150 60 -150 {lab=VDD}
N 170 120 170 100 {lab=A}
N 170 180 170 200 {lab=VSS}
N 130 150 110 150 {lab=IN}
N 170 150 210 150 {lab=VSS}
N 170 -180 170 -200 {lab=VDD}
N 170 -120 170 -100 {lab=A}
N 130 -150 110 -150 {lab=IN}
N 170 -150 210 -150 {lab=VDD}
N 20 370 20 350 {lab=VSS}
N 20 430 20 450 {lab=VSS}
N -20 400 -40 400 {lab=VSS}
N 20 400 60 400 {lab=VSS}
N 20 -430 20 -450 {lab=VDD}
N 20 -370 20 -350 {lab=VDD}
N -20 -400 -40 -400 {lab=VDD}
N 20 -400 60 -400 {lab=VDD}
N 170 370 170 350 {lab=VSS}
N 170 430 170 450 {lab=VSS}
N 130 400 110 400 {lab=VSS}
N 170 400 210 400 {lab=VSS}
N 170 -430 170 -450 {lab=VDD}
N 170 -370 170 -350 {lab=VDD}
N 130 -400 110 -400 {lab=VDD}
N 170 -400 210 -400 {lab=VDD}
N 420 120 420 100 {lab=AL}
N 420 180 420 200 {lab=VSS}
N 380 150 360 150 {lab=A}
N 420 150 460 150 {lab=VSS}
N 420 -180 420 -200 {lab=VDD}
N 420 -120 420 -100 {lab=AL}
N 380 -150 360 -150 {lab=A}
N 420 -150 460 -150 {lab=VDD}
N 570 120 570 100 {lab=AL}
N 570 180 570 200 {lab=VSS}
N 530 150 510 150 {lab=A}
N 570 150 610 150 {lab=VSS}
N 570 -180 570 -200 {lab=VDD}
N 570 -120 570 -100 {lab=AL}
N 530 -150 510 -150 {lab=A}
N 570 -150 610 -150 {lab=VDD}
N 420 370 420 350 {lab=VSS}
N 420 430 420 450 {lab=VSS}
N 380 400 360 400 {lab=VSS}
N 420 400 460 400 {lab=VSS}
N 420 -430 420 -450 {lab=VDD}
N 420 -370 420 -350 {lab=VDD}
N 380 -400 360 -400 {lab=VDD}
N 420 -400 460 -400 {lab=VDD}
N 570 370 570 350 {lab=VSS}
N 570 430 570 450 {lab=VSS}
N 530 400 510 400 {lab=VSS}
N 570 400 610 400 {lab=VSS}
N 570 -430 570 -450 {lab=VDD}
N 570 -370 570 -350 {lab=VDD}
N 530 -400 510 -400 {lab=VDD}
N 570 -400 610 -400 {lab=VDD}
N 820 120 820 100 {lab=LOB}
N 820 180 820 200 {lab=VSS}
N 780 150 760 150 {lab=AL}
N 820 150 860 150 {lab=VSS}
N 820 -180 820 -200 {lab=VDD}
N 820 -120 820 -100 {lab=LOB}
N 780 -150 760 -150 {lab=AL}
N 820 -150 860 -150 {lab=VDD}
N 970 120 970 100 {lab=LOB}
N 970 180 970 200 {lab=VSS}
N 930 150 910 150 {lab=AL}
N 970 150 1010 150 {lab=VSS}
N 970 -180 970 -200 {lab=VDD}
N 970 -120 970 -100 {lab=LOB}
N 930 -150 910 -150 {lab=AL}
N 970 -150 1010 -150 {lab=VDD}
N 820 370 820 350 {lab=VSS}
N 820 430 820 450 {lab=VSS}
N 780 400 760 400 {lab=VSS}
N 820 400 860 400 {lab=VSS}
N 820 -430 820 -450 {lab=VDD}
N 820 -370 820 -350 {lab=VDD}
N 780 -400 760 -400 {lab=VDD}
N 820 -400 860 -400 {lab=VDD}
N 970 370 970 350 {lab=VSS}
N 970 430 970 450 {lab=VSS}
N 930 400 910 400 {lab=VSS}
N 970 400 1010 400 {lab=VSS}
N 970 -430 970 -450 {lab=VDD}
N 970 -370 970 -350 {lab=VDD}
N 930 -400 910 -400 {lab=VDD}
N 970 -400 1010 -400 {lab=VDD}
N 1220 120 1220 100 {lab=AB}
N 1220 180 1220 200 {lab=A}
N 1180 150 1160 150 {lab=VDD}
N 1220 150 1260 150 {lab=VSS}
N 1220 -180 1220 -200 {lab=A}
N 1220 -120 1220 -100 {lab=AB}
N 1180 -150 1160 -150 {lab=VSS}
N 1220 -150 1260 -150 {lab=VDD}
N 1370 120 1370 100 {lab=AB}
N 1370 180 1370 200 {lab=A}
N 1330 150 1310 150 {lab=VDD}
N 1370 150 1410 150 {lab=VSS}
N 1370 -180 1370 -200 {lab=A}
N 1370 -120 1370 -100 {lab=AB}
N 1330 -150 1310 -150 {lab=VSS}
N 1370 -150 1410 -150 {lab=VDD}
N 1620 120 1620 100 {lab=LO}
N 1620 180 1620 200 {lab=VSS}
N 1580 150 1560 150 {lab=AB}
N 1620 150 1660 150 {lab=VSS}
N 1620 -180 1620 -200 {lab=VDD}
N 1620 -120 1620 -100 {lab=LO}
N 1580 -150 1560 -150 {lab=AB}
N 1620 -150 1660 -150 {lab=VDD}
N 1770 120 1770 100 {lab=LO}
N 1770 180 1770 200 {lab=VSS}
N 1730 150 1710 150 {lab=AB}
N 1770 150 1810 150 {lab=VSS}
N 1770 -180 1770 -200 {lab=VDD}
N 1770 -120 1770 -100 {lab=LO}
N 1730 -150 1710 -150 {lab=AB}
N 1770 -150 1810 -150 {lab=VDD}
N 1620 370 1620 350 {lab=VSS}
N 1620 430 1620 450 {lab=VSS}
N 1580 400 1560 400 {lab=VSS}
N 1620 400 1660 400 {lab=VSS}
N 1620 -430 1620 -450 {lab=VDD}
N 1620 -370 1620 -350 {lab=VDD}
N 1580 -400 1560 -400 {lab=VDD}
N 1620 -400 1660 -400 {lab=VDD}
N 1770 370 1770 350 {lab=VSS}
N 1770 430 1770 450 {lab=VSS}
N 1730 400 1710 400 {lab=VSS}
N 1770 400 1810 400 {lab=VSS}
N 1770 -430 1770 -450 {lab=VDD}
N 1770 -370 1770 -350 {lab=VDD}
N 1730 -400 1710 -400 {lab=VDD}
N 1770 -400 1810 -400 {lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 150 0 0 {name=MN1B1
l=0.13u
w=0.98u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 100 0 1 {name=l1 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 20 200 0 1 {name=l2 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -40 150 0 0 {name=l3 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 60 150 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -150 0 0 {name=MP1B1
l=0.13u
w=1.86u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -200 0 1 {name=l5 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 -100 0 1 {name=l6 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} -40 -150 0 0 {name=l7 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 60 -150 0 1 {name=l8 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 150 150 0 0 {name=MN1B2
l=0.13u
w=0.98u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 170 100 0 1 {name=l9 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 170 200 0 1 {name=l10 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 110 150 0 0 {name=l11 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 210 150 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 150 -150 0 0 {name=MP1B2
l=0.13u
w=1.86u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 170 -200 0 1 {name=l13 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 170 -100 0 1 {name=l14 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 110 -150 0 0 {name=l15 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 210 -150 0 1 {name=l16 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=MN1BD1
l=0.13u
w=0.98u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 350 0 1 {name=l17 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 450 0 1 {name=l18 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -40 400 0 0 {name=l19 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 60 400 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -400 0 0 {name=MP1BD1
l=0.13u
w=1.86u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -450 0 1 {name=l21 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 -350 0 1 {name=l22 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -40 -400 0 0 {name=l23 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 60 -400 0 1 {name=l24 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 150 400 0 0 {name=MN1BD2
l=0.13u
w=0.98u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 170 350 0 1 {name=l25 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 170 450 0 1 {name=l26 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 110 400 0 0 {name=l27 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 210 400 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 150 -400 0 0 {name=MP1BD2
l=0.13u
w=1.86u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 170 -450 0 1 {name=l29 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 170 -350 0 1 {name=l30 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 110 -400 0 0 {name=l31 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 210 -400 0 1 {name=l32 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 150 0 0 {name=MN2A1
l=0.13u
w=0.365u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 420 100 0 1 {name=l33 sig_type=std_logic lab=AL}
C {devices/lab_pin.sym} 420 200 0 1 {name=l34 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 360 150 0 0 {name=l35 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 460 150 0 1 {name=l36 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -150 0 0 {name=MP2A1
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -200 0 1 {name=l37 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 420 -100 0 1 {name=l38 sig_type=std_logic lab=AL}
C {devices/lab_pin.sym} 360 -150 0 0 {name=l39 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 460 -150 0 1 {name=l40 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 550 150 0 0 {name=MN2A2
l=0.13u
w=0.365u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 570 100 0 1 {name=l41 sig_type=std_logic lab=AL}
C {devices/lab_pin.sym} 570 200 0 1 {name=l42 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 510 150 0 0 {name=l43 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 610 150 0 1 {name=l44 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 550 -150 0 0 {name=MP2A2
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 570 -200 0 1 {name=l45 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 570 -100 0 1 {name=l46 sig_type=std_logic lab=AL}
C {devices/lab_pin.sym} 510 -150 0 0 {name=l47 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 610 -150 0 1 {name=l48 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 400 0 0 {name=MN2AD1
l=0.13u
w=0.365u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 420 350 0 1 {name=l49 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 420 450 0 1 {name=l50 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 360 400 0 0 {name=l51 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 460 400 0 1 {name=l52 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -400 0 0 {name=MP2AD1
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -450 0 1 {name=l53 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 420 -350 0 1 {name=l54 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 360 -400 0 0 {name=l55 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 460 -400 0 1 {name=l56 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 550 400 0 0 {name=MN2AD2
l=0.13u
w=0.365u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 570 350 0 1 {name=l57 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 570 450 0 1 {name=l58 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 510 400 0 0 {name=l59 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 610 400 0 1 {name=l60 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 550 -400 0 0 {name=MP2AD2
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 570 -450 0 1 {name=l61 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 570 -350 0 1 {name=l62 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 510 -400 0 0 {name=l63 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 610 -400 0 1 {name=l64 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 150 0 0 {name=MN21
l=0.13u
w=0.88u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 820 100 0 1 {name=l65 sig_type=std_logic lab=LOB}
C {devices/lab_pin.sym} 820 200 0 1 {name=l66 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 760 150 0 0 {name=l67 sig_type=std_logic lab=AL}
C {devices/lab_pin.sym} 860 150 0 1 {name=l68 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -150 0 0 {name=MP21
l=0.13u
w=2.14u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 820 -200 0 1 {name=l69 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 820 -100 0 1 {name=l70 sig_type=std_logic lab=LOB}
C {devices/lab_pin.sym} 760 -150 0 0 {name=l71 sig_type=std_logic lab=AL}
C {devices/lab_pin.sym} 860 -150 0 1 {name=l72 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 950 150 0 0 {name=MN22
l=0.13u
w=0.88u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 970 100 0 1 {name=l73 sig_type=std_logic lab=LOB}
C {devices/lab_pin.sym} 970 200 0 1 {name=l74 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 910 150 0 0 {name=l75 sig_type=std_logic lab=AL}
C {devices/lab_pin.sym} 1010 150 0 1 {name=l76 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 950 -150 0 0 {name=MP22
l=0.13u
w=2.14u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 970 -200 0 1 {name=l77 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 970 -100 0 1 {name=l78 sig_type=std_logic lab=LOB}
C {devices/lab_pin.sym} 910 -150 0 0 {name=l79 sig_type=std_logic lab=AL}
C {devices/lab_pin.sym} 1010 -150 0 1 {name=l80 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 400 0 0 {name=MN2D1
l=0.13u
w=0.88u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 820 350 0 1 {name=l81 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 450 0 1 {name=l82 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 760 400 0 0 {name=l83 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 860 400 0 1 {name=l84 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -400 0 0 {name=MP2D1
l=0.13u
w=2.14u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 820 -450 0 1 {name=l85 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 820 -350 0 1 {name=l86 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 760 -400 0 0 {name=l87 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 860 -400 0 1 {name=l88 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 950 400 0 0 {name=MN2D2
l=0.13u
w=0.88u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 970 350 0 1 {name=l89 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 970 450 0 1 {name=l90 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 910 400 0 0 {name=l91 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1010 400 0 1 {name=l92 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 950 -400 0 0 {name=MP2D2
l=0.13u
w=2.14u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 970 -450 0 1 {name=l93 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 970 -350 0 1 {name=l94 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 910 -400 0 0 {name=l95 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1010 -400 0 1 {name=l96 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 150 0 0 {name=MNTG1
l=0.13u
w=0.7u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 100 0 1 {name=l97 sig_type=std_logic lab=AB}
C {devices/lab_pin.sym} 1220 200 0 1 {name=l98 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 1160 150 0 0 {name=l99 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1260 150 0 1 {name=l100 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -150 0 0 {name=MPTG1
l=0.13u
w=0.9u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 -200 0 1 {name=l101 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 1220 -100 0 1 {name=l102 sig_type=std_logic lab=AB}
C {devices/lab_pin.sym} 1160 -150 0 0 {name=l103 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1260 -150 0 1 {name=l104 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1350 150 0 0 {name=MNTG2
l=0.13u
w=0.7u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1370 100 0 1 {name=l105 sig_type=std_logic lab=AB}
C {devices/lab_pin.sym} 1370 200 0 1 {name=l106 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 1310 150 0 0 {name=l107 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1410 150 0 1 {name=l108 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1350 -150 0 0 {name=MPTG2
l=0.13u
w=0.9u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1370 -200 0 1 {name=l109 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 1370 -100 0 1 {name=l110 sig_type=std_logic lab=AB}
C {devices/lab_pin.sym} 1310 -150 0 0 {name=l111 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1410 -150 0 1 {name=l112 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 150 0 0 {name=MN31
l=0.13u
w=1.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 100 0 1 {name=l129 sig_type=std_logic lab=LO}
C {devices/lab_pin.sym} 1620 200 0 1 {name=l130 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1560 150 0 0 {name=l131 sig_type=std_logic lab=AB}
C {devices/lab_pin.sym} 1660 150 0 1 {name=l132 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -150 0 0 {name=MP31
l=0.13u
w=2.4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 -200 0 1 {name=l133 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1620 -100 0 1 {name=l134 sig_type=std_logic lab=LO}
C {devices/lab_pin.sym} 1560 -150 0 0 {name=l135 sig_type=std_logic lab=AB}
C {devices/lab_pin.sym} 1660 -150 0 1 {name=l136 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1750 150 0 0 {name=MN32
l=0.13u
w=1.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1770 100 0 1 {name=l137 sig_type=std_logic lab=LO}
C {devices/lab_pin.sym} 1770 200 0 1 {name=l138 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1710 150 0 0 {name=l139 sig_type=std_logic lab=AB}
C {devices/lab_pin.sym} 1810 150 0 1 {name=l140 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1750 -150 0 0 {name=MP32
l=0.13u
w=2.4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1770 -200 0 1 {name=l141 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1770 -100 0 1 {name=l142 sig_type=std_logic lab=LO}
C {devices/lab_pin.sym} 1710 -150 0 0 {name=l143 sig_type=std_logic lab=AB}
C {devices/lab_pin.sym} 1810 -150 0 1 {name=l144 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 400 0 0 {name=MN3D1
l=0.13u
w=1.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 350 0 1 {name=l145 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1620 450 0 1 {name=l146 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1560 400 0 0 {name=l147 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1660 400 0 1 {name=l148 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -400 0 0 {name=MP3D1
l=0.13u
w=2.4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 -450 0 1 {name=l149 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1620 -350 0 1 {name=l150 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1560 -400 0 0 {name=l151 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1660 -400 0 1 {name=l152 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1750 400 0 0 {name=MN3D2
l=0.13u
w=1.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1770 350 0 1 {name=l153 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1770 450 0 1 {name=l154 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1710 400 0 0 {name=l155 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1810 400 0 1 {name=l156 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1750 -400 0 0 {name=MP3D2
l=0.13u
w=2.4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1770 -450 0 1 {name=l157 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1770 -350 0 1 {name=l158 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1710 -400 0 0 {name=l159 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1810 -400 0 1 {name=l160 sig_type=std_logic lab=VDD}
C {devices/ipin.sym} -400 -100 0 0 {name=p1 lab=IN}
C {devices/opin.sym} -400 -60 0 0 {name=p2 lab=LO}
C {devices/opin.sym} -400 -20 0 0 {name=p3 lab=LOB}
C {devices/iopin.sym} -400 20 0 1 {name=p4 lab=VDD}
C {devices/iopin.sym} -400 60 0 1 {name=p5 lab=VSS}
T {output chain: I1B drives node A; I2A and I2 give LOB, the always-on gate TG and I3 give LO; two fingers a side; the inverters' dummy gates sit on their rails, and the gate has none, since a dummy with both sides on A would load it} -400 -560 0 0 0.4 0.4 {}
