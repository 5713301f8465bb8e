v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {reference mirror} -1100 -700 0 0 0.4 0.4 {}
T {DAC, unused taps switched off (DUMP on VDD)} -500 -700 0 0 0.4 0.4 {}
T {master branches} -40 -700 0 0 0.4 0.4 {}
T {ring} 500 -700 0 0 0.4 0.4 {}
T {dummy loads, I1 and I1B} 500 -250 0 0 0.4 0.4 {}
T {code inverters} -1100 160 0 0 0.4 0.4 {}
N -980 -590 -980 -610 {lab=IREF}
N -980 -530 -980 -510 {lab=VSS}
N -1020 -560 -1040 -560 {lab=IREF}
N -980 -560 -940 -560 {lab=VSS}
N -780 -590 -780 -610 {lab=VG}
N -780 -530 -780 -510 {lab=VSS}
N -820 -560 -840 -560 {lab=IREF}
N -780 -560 -740 -560 {lab=VSS}
N -380 -580 -380 -600 {lab=VDD}
N -520 -540 -540 -540 {lab=VG}
N -240 -540 -220 -540 {lab=OUT}
N -240 -520 -220 -520 {lab=VDD}
N -520 -520 -540 -520 {lab=B0}
N -520 -500 -540 -500 {lab=B1}
N -520 -480 -540 -480 {lab=B2}
N -520 -460 -540 -460 {lab=B3}
N -520 -440 -540 -440 {lab=B4}
N -520 -420 -540 -420 {lab=B5}
N -520 -400 -540 -400 {lab=B6}
N -520 -380 -540 -380 {lab=B7}
N -520 -360 -540 -360 {lab=BN0}
N -520 -340 -540 -340 {lab=BN1}
N -520 -320 -540 -320 {lab=BN2}
N -520 -300 -540 -300 {lab=BN3}
N -520 -280 -540 -280 {lab=BN4}
N -520 -260 -540 -260 {lab=BN5}
N -520 -240 -540 -240 {lab=BN6}
N -520 -220 -540 -220 {lab=BN7}
N 20 -590 20 -610 {lab=OUT}
N 20 -530 20 -510 {lab=VSS}
N -20 -560 -40 -560 {lab=OUT}
N 20 -560 60 -560 {lab=VSS}
N 20 -330 20 -350 {lab=VBP}
N 20 -270 20 -250 {lab=VSS}
N -20 -300 -40 -300 {lab=OUT}
N 20 -300 60 -300 {lab=VSS}
N 220 -330 220 -350 {lab=VDD}
N 220 -270 220 -250 {lab=VBP}
N 180 -300 160 -300 {lab=VBP}
N 220 -300 260 -300 {lab=VDD}
N 500 -540 480 -540 {lab=N3}
N 500 -520 480 -520 {lab=EN}
N 700 -520 720 -520 {lab=N1}
N 500 -500 480 -500 {lab=VBP}
N 500 -480 480 -480 {lab=OUT}
N 600 -600 600 -620 {lab=VDD}
N 600 -440 600 -420 {lab=VSS}
N 850 -540 830 -540 {lab=N1}
N 1050 -520 1070 -520 {lab=N2}
N 850 -520 830 -520 {lab=VBP}
N 850 -500 830 -500 {lab=OUT}
N 950 -600 950 -620 {lab=VDD}
N 950 -440 950 -420 {lab=VSS}
N 1200 -540 1180 -540 {lab=N2}
N 1400 -520 1420 -520 {lab=N3}
N 1200 -520 1180 -520 {lab=VBP}
N 1200 -500 1180 -500 {lab=OUT}
N 1300 -600 1300 -620 {lab=VDD}
N 1300 -440 1300 -420 {lab=VSS}
N 500 -100 480 -100 {lab=N1}
N 600 -160 600 -180 {lab=VDD}
N 600 -40 600 -20 {lab=VSS}
N 850 -100 830 -100 {lab=N2}
N 950 -160 950 -180 {lab=VDD}
N 950 -40 950 -20 {lab=VSS}
N 1200 -100 1180 -100 {lab=N3}
N 1400 -100 1420 -100 {lab=A1}
N 1300 -160 1300 -180 {lab=VDD}
N 1300 -40 1300 -20 {lab=VSS}
N -980 270 -980 250 {lab=VDD}
N -980 330 -980 350 {lab=BN0}
N -1020 300 -1040 300 {lab=CODE0}
N -980 300 -940 300 {lab=VDD}
N -980 430 -980 410 {lab=BN0}
N -980 490 -980 510 {lab=VSS}
N -1020 460 -1040 460 {lab=CODE0}
N -980 460 -940 460 {lab=VSS}
N -980 630 -980 610 {lab=VDD}
N -980 690 -980 710 {lab=B0}
N -1020 660 -1040 660 {lab=BN0}
N -980 660 -940 660 {lab=VDD}
N -980 790 -980 770 {lab=B0}
N -980 850 -980 870 {lab=VSS}
N -1020 820 -1040 820 {lab=BN0}
N -980 820 -940 820 {lab=VSS}
N -680 270 -680 250 {lab=VDD}
N -680 330 -680 350 {lab=BN1}
N -720 300 -740 300 {lab=CODE1}
N -680 300 -640 300 {lab=VDD}
N -680 430 -680 410 {lab=BN1}
N -680 490 -680 510 {lab=VSS}
N -720 460 -740 460 {lab=CODE1}
N -680 460 -640 460 {lab=VSS}
N -680 630 -680 610 {lab=VDD}
N -680 690 -680 710 {lab=B1}
N -720 660 -740 660 {lab=BN1}
N -680 660 -640 660 {lab=VDD}
N -680 790 -680 770 {lab=B1}
N -680 850 -680 870 {lab=VSS}
N -720 820 -740 820 {lab=BN1}
N -680 820 -640 820 {lab=VSS}
N -380 270 -380 250 {lab=VDD}
N -380 330 -380 350 {lab=BN2}
N -420 300 -440 300 {lab=CODE2}
N -380 300 -340 300 {lab=VDD}
N -380 430 -380 410 {lab=BN2}
N -380 490 -380 510 {lab=VSS}
N -420 460 -440 460 {lab=CODE2}
N -380 460 -340 460 {lab=VSS}
N -380 630 -380 610 {lab=VDD}
N -380 690 -380 710 {lab=B2}
N -420 660 -440 660 {lab=BN2}
N -380 660 -340 660 {lab=VDD}
N -380 790 -380 770 {lab=B2}
N -380 850 -380 870 {lab=VSS}
N -420 820 -440 820 {lab=BN2}
N -380 820 -340 820 {lab=VSS}
N -80 270 -80 250 {lab=VDD}
N -80 330 -80 350 {lab=BN3}
N -120 300 -140 300 {lab=CODE3}
N -80 300 -40 300 {lab=VDD}
N -80 430 -80 410 {lab=BN3}
N -80 490 -80 510 {lab=VSS}
N -120 460 -140 460 {lab=CODE3}
N -80 460 -40 460 {lab=VSS}
N -80 630 -80 610 {lab=VDD}
N -80 690 -80 710 {lab=B3}
N -120 660 -140 660 {lab=BN3}
N -80 660 -40 660 {lab=VDD}
N -80 790 -80 770 {lab=B3}
N -80 850 -80 870 {lab=VSS}
N -120 820 -140 820 {lab=BN3}
N -80 820 -40 820 {lab=VSS}
N 220 270 220 250 {lab=VDD}
N 220 330 220 350 {lab=BN4}
N 180 300 160 300 {lab=CODE4}
N 220 300 260 300 {lab=VDD}
N 220 430 220 410 {lab=BN4}
N 220 490 220 510 {lab=VSS}
N 180 460 160 460 {lab=CODE4}
N 220 460 260 460 {lab=VSS}
N 220 630 220 610 {lab=VDD}
N 220 690 220 710 {lab=B4}
N 180 660 160 660 {lab=BN4}
N 220 660 260 660 {lab=VDD}
N 220 790 220 770 {lab=B4}
N 220 850 220 870 {lab=VSS}
N 180 820 160 820 {lab=BN4}
N 220 820 260 820 {lab=VSS}
N 520 270 520 250 {lab=VDD}
N 520 330 520 350 {lab=BN5}
N 480 300 460 300 {lab=CODE5}
N 520 300 560 300 {lab=VDD}
N 520 430 520 410 {lab=BN5}
N 520 490 520 510 {lab=VSS}
N 480 460 460 460 {lab=CODE5}
N 520 460 560 460 {lab=VSS}
N 520 630 520 610 {lab=VDD}
N 520 690 520 710 {lab=B5}
N 480 660 460 660 {lab=BN5}
N 520 660 560 660 {lab=VDD}
N 520 790 520 770 {lab=B5}
N 520 850 520 870 {lab=VSS}
N 480 820 460 820 {lab=BN5}
N 520 820 560 820 {lab=VSS}
N 820 270 820 250 {lab=VDD}
N 820 330 820 350 {lab=BN6}
N 780 300 760 300 {lab=CODE6}
N 820 300 860 300 {lab=VDD}
N 820 430 820 410 {lab=BN6}
N 820 490 820 510 {lab=VSS}
N 780 460 760 460 {lab=CODE6}
N 820 460 860 460 {lab=VSS}
N 820 630 820 610 {lab=VDD}
N 820 690 820 710 {lab=B6}
N 780 660 760 660 {lab=BN6}
N 820 660 860 660 {lab=VDD}
N 820 790 820 770 {lab=B6}
N 820 850 820 870 {lab=VSS}
N 780 820 760 820 {lab=BN6}
N 820 820 860 820 {lab=VSS}
N 1120 270 1120 250 {lab=VDD}
N 1120 330 1120 350 {lab=BN7}
N 1080 300 1060 300 {lab=CODE7}
N 1120 300 1160 300 {lab=VDD}
N 1120 430 1120 410 {lab=BN7}
N 1120 490 1120 510 {lab=VSS}
N 1080 460 1060 460 {lab=CODE7}
N 1120 460 1160 460 {lab=VSS}
N 1120 630 1120 610 {lab=VDD}
N 1120 690 1120 710 {lab=B7}
N 1080 660 1060 660 {lab=BN7}
N 1120 660 1160 660 {lab=VDD}
N 1120 790 1120 770 {lab=B7}
N 1120 850 1120 870 {lab=VSS}
N 1080 820 1060 820 {lab=BN7}
N 1120 820 1160 820 {lab=VSS}
C {devices/iopin.sym} -1400 -600 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} -1400 -560 0 1 {name=p2 lab=VSS}
C {devices/ipin.sym} -1400 -520 0 0 {name=p3 lab=IREF}
C {devices/ipin.sym} -1400 -480 0 0 {name=p4 lab=EN}
C {devices/ipin.sym} -1400 -440 0 0 {name=p5 lab=CODE0}
C {devices/ipin.sym} -1400 -400 0 0 {name=p6 lab=CODE1}
C {devices/ipin.sym} -1400 -360 0 0 {name=p7 lab=CODE2}
C {devices/ipin.sym} -1400 -320 0 0 {name=p8 lab=CODE3}
C {devices/ipin.sym} -1400 -280 0 0 {name=p9 lab=CODE4}
C {devices/ipin.sym} -1400 -240 0 0 {name=p10 lab=CODE5}
C {devices/ipin.sym} -1400 -200 0 0 {name=p11 lab=CODE6}
C {devices/ipin.sym} -1400 -160 0 0 {name=p12 lab=CODE7}
C {devices/opin.sym} -1400 -120 0 0 {name=p13 lab=LO}
C {devices/opin.sym} -1400 -80 0 0 {name=p14 lab=LOB}
C {sg13g2_pr/sg13_lv_nmos.sym} -1000 -560 0 0 {name=MIR
l=2u
w=0.5u
ng=1
m=25
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -980 -610 0 1 {name=l1 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} -980 -510 0 1 {name=l2 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -1040 -560 0 0 {name=l3 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} -940 -560 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -800 -560 0 0 {name=MDR
l=2u
w=0.5u
ng=1
m=3
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -780 -610 0 1 {name=l5 sig_type=std_logic lab=VG}
C {devices/lab_pin.sym} -780 -510 0 1 {name=l6 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -840 -560 0 0 {name=l7 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} -740 -560 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {aquit_lo_dac.sym} -380 -380 0 0 {name=XDAC}
C {devices/lab_pin.sym} -380 -600 0 1 {name=l9 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -540 -540 0 0 {name=l10 sig_type=std_logic lab=VG}
C {devices/lab_pin.sym} -220 -540 0 1 {name=l11 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} -220 -520 0 1 {name=l12 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -540 -520 0 0 {name=l13 sig_type=std_logic lab=B0}
C {devices/lab_pin.sym} -540 -500 0 0 {name=l14 sig_type=std_logic lab=B1}
C {devices/lab_pin.sym} -540 -480 0 0 {name=l15 sig_type=std_logic lab=B2}
C {devices/lab_pin.sym} -540 -460 0 0 {name=l16 sig_type=std_logic lab=B3}
C {devices/lab_pin.sym} -540 -440 0 0 {name=l17 sig_type=std_logic lab=B4}
C {devices/lab_pin.sym} -540 -420 0 0 {name=l18 sig_type=std_logic lab=B5}
C {devices/lab_pin.sym} -540 -400 0 0 {name=l19 sig_type=std_logic lab=B6}
C {devices/lab_pin.sym} -540 -380 0 0 {name=l20 sig_type=std_logic lab=B7}
C {devices/lab_pin.sym} -540 -360 0 0 {name=l21 sig_type=std_logic lab=BN0}
C {devices/lab_pin.sym} -540 -340 0 0 {name=l22 sig_type=std_logic lab=BN1}
C {devices/lab_pin.sym} -540 -320 0 0 {name=l23 sig_type=std_logic lab=BN2}
C {devices/lab_pin.sym} -540 -300 0 0 {name=l24 sig_type=std_logic lab=BN3}
C {devices/lab_pin.sym} -540 -280 0 0 {name=l25 sig_type=std_logic lab=BN4}
C {devices/lab_pin.sym} -540 -260 0 0 {name=l26 sig_type=std_logic lab=BN5}
C {devices/lab_pin.sym} -540 -240 0 0 {name=l27 sig_type=std_logic lab=BN6}
C {devices/lab_pin.sym} -540 -220 0 0 {name=l28 sig_type=std_logic lab=BN7}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -560 0 0 {name=MMN
l=0.25u
w=0.72u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -610 0 1 {name=l29 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 20 -510 0 1 {name=l30 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -40 -560 0 0 {name=l31 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 60 -560 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -300 0 0 {name=MMC
l=0.25u
w=0.36u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -350 0 1 {name=l37 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 20 -250 0 1 {name=l38 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -40 -300 0 0 {name=l39 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 60 -300 0 1 {name=l40 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -300 0 0 {name=MMP
l=0.25u
w=0.76u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -350 0 1 {name=l41 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 220 -250 0 1 {name=l42 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 160 -300 0 0 {name=l43 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 260 -300 0 1 {name=l44 sig_type=std_logic lab=VDD}
C {aquit_lo_stage_en.sym} 600 -520 0 0 {name=X1}
C {devices/lab_pin.sym} 480 -540 0 0 {name=l45 sig_type=std_logic lab=N3}
C {devices/lab_pin.sym} 480 -520 0 0 {name=l46 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 720 -520 0 1 {name=l47 sig_type=std_logic lab=N1}
C {devices/lab_pin.sym} 480 -500 0 0 {name=l48 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 480 -480 0 0 {name=l49 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 600 -620 0 1 {name=l50 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 600 -420 0 1 {name=l51 sig_type=std_logic lab=VSS}
C {aquit_lo_stage.sym} 950 -520 0 0 {name=X2}
C {devices/lab_pin.sym} 830 -540 0 0 {name=l52 sig_type=std_logic lab=N1}
C {devices/lab_pin.sym} 1070 -520 0 1 {name=l53 sig_type=std_logic lab=N2}
C {devices/lab_pin.sym} 830 -520 0 0 {name=l54 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 830 -500 0 0 {name=l55 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 950 -620 0 1 {name=l56 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 950 -420 0 1 {name=l57 sig_type=std_logic lab=VSS}
C {aquit_lo_stage.sym} 1300 -520 0 0 {name=X3}
C {devices/lab_pin.sym} 1180 -540 0 0 {name=l58 sig_type=std_logic lab=N2}
C {devices/lab_pin.sym} 1420 -520 0 1 {name=l59 sig_type=std_logic lab=N3}
C {devices/lab_pin.sym} 1180 -520 0 0 {name=l60 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 1180 -500 0 0 {name=l61 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 1300 -620 0 1 {name=l62 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1300 -420 0 1 {name=l63 sig_type=std_logic lab=VSS}
C {aquit_lo_load.sym} 600 -100 0 0 {name=XD1}
C {devices/lab_pin.sym} 480 -100 0 0 {name=l64 sig_type=std_logic lab=N1}
C {devices/lab_pin.sym} 600 -180 0 1 {name=l66 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 600 -20 0 1 {name=l67 sig_type=std_logic lab=VSS}
C {aquit_lo_load.sym} 950 -100 0 0 {name=XD2}
C {devices/lab_pin.sym} 830 -100 0 0 {name=l68 sig_type=std_logic lab=N2}
C {devices/lab_pin.sym} 950 -180 0 1 {name=l70 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 950 -20 0 1 {name=l71 sig_type=std_logic lab=VSS}
C {aquit_lo_inv.sym} 1300 -100 0 0 {name=XI1}
C {devices/lab_pin.sym} 1180 -100 0 0 {name=l72 sig_type=std_logic lab=N3}
C {devices/lab_pin.sym} 1420 -100 0 1 {name=l73 sig_type=std_logic lab=A1}
C {devices/lab_pin.sym} 1300 -180 0 1 {name=l74 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1300 -20 0 1 {name=l75 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -1000 300 0 0 {name=MIN0P
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -980 250 0 1 {name=l80 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -980 350 0 1 {name=l81 sig_type=std_logic lab=BN0}
C {devices/lab_pin.sym} -1040 300 0 0 {name=l82 sig_type=std_logic lab=CODE0}
C {devices/lab_pin.sym} -940 300 0 1 {name=l83 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -1000 460 0 0 {name=MIN0N
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -980 410 0 1 {name=l84 sig_type=std_logic lab=BN0}
C {devices/lab_pin.sym} -980 510 0 1 {name=l85 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -1040 460 0 0 {name=l86 sig_type=std_logic lab=CODE0}
C {devices/lab_pin.sym} -940 460 0 1 {name=l87 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -1000 660 0 0 {name=MIB0P
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -980 610 0 1 {name=l88 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -980 710 0 1 {name=l89 sig_type=std_logic lab=B0}
C {devices/lab_pin.sym} -1040 660 0 0 {name=l90 sig_type=std_logic lab=BN0}
C {devices/lab_pin.sym} -940 660 0 1 {name=l91 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -1000 820 0 0 {name=MIB0N
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -980 770 0 1 {name=l92 sig_type=std_logic lab=B0}
C {devices/lab_pin.sym} -980 870 0 1 {name=l93 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -1040 820 0 0 {name=l94 sig_type=std_logic lab=BN0}
C {devices/lab_pin.sym} -940 820 0 1 {name=l95 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -700 300 0 0 {name=MIN1P
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -680 250 0 1 {name=l96 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -680 350 0 1 {name=l97 sig_type=std_logic lab=BN1}
C {devices/lab_pin.sym} -740 300 0 0 {name=l98 sig_type=std_logic lab=CODE1}
C {devices/lab_pin.sym} -640 300 0 1 {name=l99 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -700 460 0 0 {name=MIN1N
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -680 410 0 1 {name=l100 sig_type=std_logic lab=BN1}
C {devices/lab_pin.sym} -680 510 0 1 {name=l101 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -740 460 0 0 {name=l102 sig_type=std_logic lab=CODE1}
C {devices/lab_pin.sym} -640 460 0 1 {name=l103 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -700 660 0 0 {name=MIB1P
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -680 610 0 1 {name=l104 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -680 710 0 1 {name=l105 sig_type=std_logic lab=B1}
C {devices/lab_pin.sym} -740 660 0 0 {name=l106 sig_type=std_logic lab=BN1}
C {devices/lab_pin.sym} -640 660 0 1 {name=l107 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -700 820 0 0 {name=MIB1N
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -680 770 0 1 {name=l108 sig_type=std_logic lab=B1}
C {devices/lab_pin.sym} -680 870 0 1 {name=l109 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -740 820 0 0 {name=l110 sig_type=std_logic lab=BN1}
C {devices/lab_pin.sym} -640 820 0 1 {name=l111 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 300 0 0 {name=MIN2P
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -380 250 0 1 {name=l112 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -380 350 0 1 {name=l113 sig_type=std_logic lab=BN2}
C {devices/lab_pin.sym} -440 300 0 0 {name=l114 sig_type=std_logic lab=CODE2}
C {devices/lab_pin.sym} -340 300 0 1 {name=l115 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 460 0 0 {name=MIN2N
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -380 410 0 1 {name=l116 sig_type=std_logic lab=BN2}
C {devices/lab_pin.sym} -380 510 0 1 {name=l117 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -440 460 0 0 {name=l118 sig_type=std_logic lab=CODE2}
C {devices/lab_pin.sym} -340 460 0 1 {name=l119 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 660 0 0 {name=MIB2P
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -380 610 0 1 {name=l120 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -380 710 0 1 {name=l121 sig_type=std_logic lab=B2}
C {devices/lab_pin.sym} -440 660 0 0 {name=l122 sig_type=std_logic lab=BN2}
C {devices/lab_pin.sym} -340 660 0 1 {name=l123 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 820 0 0 {name=MIB2N
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -380 770 0 1 {name=l124 sig_type=std_logic lab=B2}
C {devices/lab_pin.sym} -380 870 0 1 {name=l125 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -440 820 0 0 {name=l126 sig_type=std_logic lab=BN2}
C {devices/lab_pin.sym} -340 820 0 1 {name=l127 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 300 0 0 {name=MIN3P
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -80 250 0 1 {name=l128 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -80 350 0 1 {name=l129 sig_type=std_logic lab=BN3}
C {devices/lab_pin.sym} -140 300 0 0 {name=l130 sig_type=std_logic lab=CODE3}
C {devices/lab_pin.sym} -40 300 0 1 {name=l131 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 460 0 0 {name=MIN3N
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -80 410 0 1 {name=l132 sig_type=std_logic lab=BN3}
C {devices/lab_pin.sym} -80 510 0 1 {name=l133 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -140 460 0 0 {name=l134 sig_type=std_logic lab=CODE3}
C {devices/lab_pin.sym} -40 460 0 1 {name=l135 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 660 0 0 {name=MIB3P
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -80 610 0 1 {name=l136 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -80 710 0 1 {name=l137 sig_type=std_logic lab=B3}
C {devices/lab_pin.sym} -140 660 0 0 {name=l138 sig_type=std_logic lab=BN3}
C {devices/lab_pin.sym} -40 660 0 1 {name=l139 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 820 0 0 {name=MIB3N
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -80 770 0 1 {name=l140 sig_type=std_logic lab=B3}
C {devices/lab_pin.sym} -80 870 0 1 {name=l141 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -140 820 0 0 {name=l142 sig_type=std_logic lab=BN3}
C {devices/lab_pin.sym} -40 820 0 1 {name=l143 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 300 0 0 {name=MIN4P
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 220 250 0 1 {name=l144 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 220 350 0 1 {name=l145 sig_type=std_logic lab=BN4}
C {devices/lab_pin.sym} 160 300 0 0 {name=l146 sig_type=std_logic lab=CODE4}
C {devices/lab_pin.sym} 260 300 0 1 {name=l147 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 460 0 0 {name=MIN4N
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 220 410 0 1 {name=l148 sig_type=std_logic lab=BN4}
C {devices/lab_pin.sym} 220 510 0 1 {name=l149 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 160 460 0 0 {name=l150 sig_type=std_logic lab=CODE4}
C {devices/lab_pin.sym} 260 460 0 1 {name=l151 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 660 0 0 {name=MIB4P
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 220 610 0 1 {name=l152 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 220 710 0 1 {name=l153 sig_type=std_logic lab=B4}
C {devices/lab_pin.sym} 160 660 0 0 {name=l154 sig_type=std_logic lab=BN4}
C {devices/lab_pin.sym} 260 660 0 1 {name=l155 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 820 0 0 {name=MIB4N
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 220 770 0 1 {name=l156 sig_type=std_logic lab=B4}
C {devices/lab_pin.sym} 220 870 0 1 {name=l157 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 160 820 0 0 {name=l158 sig_type=std_logic lab=BN4}
C {devices/lab_pin.sym} 260 820 0 1 {name=l159 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 300 0 0 {name=MIN5P
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 520 250 0 1 {name=l160 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 520 350 0 1 {name=l161 sig_type=std_logic lab=BN5}
C {devices/lab_pin.sym} 460 300 0 0 {name=l162 sig_type=std_logic lab=CODE5}
C {devices/lab_pin.sym} 560 300 0 1 {name=l163 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 460 0 0 {name=MIN5N
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 520 410 0 1 {name=l164 sig_type=std_logic lab=BN5}
C {devices/lab_pin.sym} 520 510 0 1 {name=l165 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 460 460 0 0 {name=l166 sig_type=std_logic lab=CODE5}
C {devices/lab_pin.sym} 560 460 0 1 {name=l167 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 660 0 0 {name=MIB5P
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 520 610 0 1 {name=l168 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 520 710 0 1 {name=l169 sig_type=std_logic lab=B5}
C {devices/lab_pin.sym} 460 660 0 0 {name=l170 sig_type=std_logic lab=BN5}
C {devices/lab_pin.sym} 560 660 0 1 {name=l171 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 820 0 0 {name=MIB5N
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 520 770 0 1 {name=l172 sig_type=std_logic lab=B5}
C {devices/lab_pin.sym} 520 870 0 1 {name=l173 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 460 820 0 0 {name=l174 sig_type=std_logic lab=BN5}
C {devices/lab_pin.sym} 560 820 0 1 {name=l175 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 300 0 0 {name=MIN6P
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 820 250 0 1 {name=l176 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 820 350 0 1 {name=l177 sig_type=std_logic lab=BN6}
C {devices/lab_pin.sym} 760 300 0 0 {name=l178 sig_type=std_logic lab=CODE6}
C {devices/lab_pin.sym} 860 300 0 1 {name=l179 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 460 0 0 {name=MIN6N
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 820 410 0 1 {name=l180 sig_type=std_logic lab=BN6}
C {devices/lab_pin.sym} 820 510 0 1 {name=l181 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 760 460 0 0 {name=l182 sig_type=std_logic lab=CODE6}
C {devices/lab_pin.sym} 860 460 0 1 {name=l183 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 660 0 0 {name=MIB6P
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 820 610 0 1 {name=l184 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 820 710 0 1 {name=l185 sig_type=std_logic lab=B6}
C {devices/lab_pin.sym} 760 660 0 0 {name=l186 sig_type=std_logic lab=BN6}
C {devices/lab_pin.sym} 860 660 0 1 {name=l187 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 820 0 0 {name=MIB6N
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 820 770 0 1 {name=l188 sig_type=std_logic lab=B6}
C {devices/lab_pin.sym} 820 870 0 1 {name=l189 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 760 820 0 0 {name=l190 sig_type=std_logic lab=BN6}
C {devices/lab_pin.sym} 860 820 0 1 {name=l191 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 300 0 0 {name=MIN7P
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1120 250 0 1 {name=l192 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1120 350 0 1 {name=l193 sig_type=std_logic lab=BN7}
C {devices/lab_pin.sym} 1060 300 0 0 {name=l194 sig_type=std_logic lab=CODE7}
C {devices/lab_pin.sym} 1160 300 0 1 {name=l195 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 460 0 0 {name=MIN7N
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1120 410 0 1 {name=l196 sig_type=std_logic lab=BN7}
C {devices/lab_pin.sym} 1120 510 0 1 {name=l197 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1060 460 0 0 {name=l198 sig_type=std_logic lab=CODE7}
C {devices/lab_pin.sym} 1160 460 0 1 {name=l199 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 660 0 0 {name=MIB7P
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1120 610 0 1 {name=l200 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1120 710 0 1 {name=l201 sig_type=std_logic lab=B7}
C {devices/lab_pin.sym} 1060 660 0 0 {name=l202 sig_type=std_logic lab=BN7}
C {devices/lab_pin.sym} 1160 660 0 1 {name=l203 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 820 0 0 {name=MIB7N
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1120 770 0 1 {name=l204 sig_type=std_logic lab=B7}
C {devices/lab_pin.sym} 1120 870 0 1 {name=l205 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1060 820 0 0 {name=l206 sig_type=std_logic lab=BN7}
C {devices/lab_pin.sym} 1160 820 0 1 {name=l207 sig_type=std_logic lab=VSS}
N -1080 -360 -1080 -380 {lab=PB}
N -1080 -300 -1080 -280 {lab=VSS}
N -1120 -330 -1140 -330 {lab=IREF}
N -1080 -330 -1040 -330 {lab=VSS}
N -910 -360 -910 -380 {lab=VDD}
N -910 -300 -910 -280 {lab=PB}
N -950 -330 -970 -330 {lab=PB}
N -910 -330 -870 -330 {lab=VDD}
N -740 -360 -740 -380 {lab=VDD}
N -740 -300 -740 -280 {lab=BD}
N -780 -330 -800 -330 {lab=PB}
N -740 -330 -700 -330 {lab=VDD}
N -1080 -160 -1080 -180 {lab=BD}
N -1080 -100 -1080 -80 {lab=VSS}
N -1120 -130 -1140 -130 {lab=BX}
N -1080 -130 -1040 -130 {lab=VSS}
N -910 -160 -910 -180 {lab=VG}
N -910 -100 -910 -80 {lab=BX}
N -950 -130 -970 -130 {lab=BD}
N -910 -130 -870 -130 {lab=VSS}
N -760 -160 -760 -180 {lab=BX}
N -760 -100 -760 -80 {lab=VSS}
T {threshold-referenced bias, Vgs(M1) across RB} -1100 -440 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1100 -330 0 0 {name=MB1
l=2u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -1080 -380 0 1 {name=l208 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} -1080 -280 0 1 {name=l209 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -1140 -330 0 0 {name=l210 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} -1040 -330 0 1 {name=l211 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -930 -330 0 0 {name=MPB
l=4u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -910 -380 0 1 {name=l212 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -910 -280 0 1 {name=l213 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} -970 -330 0 0 {name=l214 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} -870 -330 0 1 {name=l215 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -760 -330 0 0 {name=MPS
l=4u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -740 -380 0 1 {name=l216 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -740 -280 0 1 {name=l217 sig_type=std_logic lab=BD}
C {devices/lab_pin.sym} -800 -330 0 0 {name=l218 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} -700 -330 0 1 {name=l219 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -1100 -130 0 0 {name=M1
l=1u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -1080 -180 0 1 {name=l220 sig_type=std_logic lab=BD}
C {devices/lab_pin.sym} -1080 -80 0 1 {name=l221 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -1140 -130 0 0 {name=l222 sig_type=std_logic lab=BX}
C {devices/lab_pin.sym} -1040 -130 0 1 {name=l223 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -930 -130 0 0 {name=M2
l=0.5u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -910 -180 0 1 {name=l224 sig_type=std_logic lab=VG}
C {devices/lab_pin.sym} -910 -80 0 1 {name=l225 sig_type=std_logic lab=BX}
C {devices/lab_pin.sym} -970 -130 0 0 {name=l226 sig_type=std_logic lab=BD}
C {devices/lab_pin.sym} -870 -130 0 1 {name=l227 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} -760 -130 0 0 {name=RB
w=0.5e-6
l=70.8e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} -760 -180 0 1 {name=l228 sig_type=std_logic lab=BX}
C {devices/lab_pin.sym} -760 -80 0 1 {name=l229 sig_type=std_logic lab=VSS}
C {aquit_lo_out.sym} 1700 -100 0 0 {name=XOUT}
C {devices/lab_pin.sym} 1600 -100 0 0 {name=l300 sig_type=std_logic lab=A1}
C {devices/lab_pin.sym} 1800 -120 0 1 {name=l301 sig_type=std_logic lab=LO}
C {devices/lab_pin.sym} 1800 -80 0 1 {name=l302 sig_type=std_logic lab=LOB}
C {devices/lab_pin.sym} 1700 -180 0 1 {name=l303 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1700 -20 0 1 {name=l304 sig_type=std_logic lab=VSS}
T {output chain: I1 on N3, dummy loads like I1 on N1 and N2} 1200 -260 0 0 0.4 0.4 {}
