v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {offset = V(G1) - V(G2) at V(D1) = V(D2)} -460 -420 0 0 0.3 0.3 {}
T {gain 1e3: at 1e4 most samples settle with G1 tens of volts low} 380 -140 0 0 0.2 0.2 {}
N -20 -80 -20 -120 {lab=D1}
N 20 -80 20 -120 {lab=D2}
N -80 0 -120 0 {lab=G1}
N 80 0 120 0 {lab=G2}
N 0 80 0 120 {lab=S}
N 40 80 40 120 {lab=GND}
N -460 -220 -460 -200 {lab=GND}
N -340 -300 -340 -280 {lab=VDD}
N -340 -220 -340 -200 {lab=D1}
N -240 -300 -240 -280 {lab=VDD}
N -240 -220 -240 -200 {lab=D2}
N 220 140 220 160 {lab=S}
N 220 220 220 240 {lab=GND}
N 340 -300 340 -280 {lab=G2}
N 340 -220 340 -200 {lab=GND}
N 500 -300 500 -280 {lab=G1}
N 500 -220 500 -200 {lab=G2}
N 440 -270 460 -270 {lab=D1}
N 440 -230 460 -230 {lab=D2}
C {aquit_pair.sym} 0 0 0 0 {name=xdut}
C {devices/lab_pin.sym} -20 -120 0 1 {name=l1 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} 20 -120 0 1 {name=l2 sig_type=std_logic lab=D2}
C {devices/lab_pin.sym} -120 0 0 0 {name=l3 sig_type=std_logic lab=G1}
C {devices/lab_pin.sym} 120 0 0 1 {name=l4 sig_type=std_logic lab=G2}
C {devices/lab_pin.sym} 0 120 0 1 {name=l5 sig_type=std_logic lab=S}
C {devices/gnd.sym} 40 120 0 0 {name=l6 lab=GND}
C {devices/vsource.sym} -460 -250 0 0 {name=VDD value=\{vdd\} savecurrent=false}
C {devices/lab_pin.sym} -460 -280 0 1 {name=l7 sig_type=std_logic lab=VDD}
C {devices/gnd.sym} -460 -200 0 0 {name=l8 lab=GND}
C {devices/res.sym} -340 -250 0 0 {name=R1 value=40k m=1}
C {devices/lab_pin.sym} -340 -300 0 1 {name=l9 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -340 -200 0 1 {name=l10 sig_type=std_logic lab=D1}
C {devices/res.sym} -240 -250 0 0 {name=R2 value=40k m=1}
C {devices/lab_pin.sym} -240 -300 0 1 {name=l11 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -240 -200 0 1 {name=l12 sig_type=std_logic lab=D2}
C {devices/isource.sym} 220 190 0 0 {name=ITAIL value=20u}
C {devices/lab_pin.sym} 220 140 0 1 {name=l13 sig_type=std_logic lab=S}
C {devices/gnd.sym} 220 240 0 0 {name=l14 lab=GND}
C {devices/vsource.sym} 340 -250 0 0 {name=VCM value=0.7 savecurrent=false}
C {devices/lab_pin.sym} 340 -300 0 1 {name=l15 sig_type=std_logic lab=G2}
C {devices/gnd.sym} 340 -200 0 0 {name=l16 lab=GND}
C {devices/vcvs.sym} 500 -250 0 0 {name=EFB value=1e3}
C {devices/lab_pin.sym} 500 -300 0 1 {name=l17 sig_type=std_logic lab=G1}
C {devices/lab_pin.sym} 500 -200 0 1 {name=l18 sig_type=std_logic lab=G2}
C {devices/lab_pin.sym} 440 -270 0 0 {name=l19 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} 440 -230 0 0 {name=l20 sig_type=std_logic lab=D2}
C {devices/code_shown.sym} -460 320 0 0 {name=MODELS only_toplevel=true value="


"}
C {devices/code_shown.sym} 40 320 0 0 {name=CONTROL only_toplevel=true value="
.control
set num_threads=1
op
* offset > 0 when G1 must sit above G2 (device A weaker)
let offset = v(g1) - v(g2)
wrdata pair_offset.txt offset
let offset_mv = offset * 1e3
echo offset_direct_mv = $&offset_mv
.endc
"}
