v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {supply, reference, output and dump} -900 -480 0 0 0.4 0.4 {}
T {code, set by alter} -900 300 0 0 0.4 0.4 {}
N -140 -160 -180 -160 {lab=VG}
N -140 -140 -180 -140 {lab=B0}
N -140 -120 -180 -120 {lab=B1}
N -140 -100 -180 -100 {lab=B2}
N -140 -80 -180 -80 {lab=B3}
N -140 -60 -180 -60 {lab=B4}
N -140 -40 -180 -40 {lab=B5}
N -140 -20 -180 -20 {lab=B6}
N -140 0 -180 0 {lab=B7}
N -140 20 -180 20 {lab=BN0}
N -140 40 -180 40 {lab=BN1}
N -140 60 -180 60 {lab=BN2}
N -140 80 -180 80 {lab=BN3}
N -140 100 -180 100 {lab=BN4}
N -140 120 -180 120 {lab=BN5}
N -140 140 -180 140 {lab=BN6}
N -140 160 -180 160 {lab=BN7}
N 140 -160 180 -160 {lab=OUT}
N 140 -140 180 -140 {lab=DUMP}
N 0 -200 0 -230 {lab=VDD}
N -860 -390 -860 -410 {lab=VDD}
N -860 -330 -860 -310 {lab=GND}
N -720 -390 -720 -410 {lab=VG}
N -720 -330 -720 -310 {lab=GND}
N -580 -390 -580 -410 {lab=OUT}
N -580 -330 -580 -310 {lab=GND}
N -440 -390 -440 -410 {lab=DUMP}
N -440 -330 -440 -310 {lab=GND}
N -880 410 -880 390 {lab=B0}
N -880 470 -880 490 {lab=GND}
N -880 590 -880 570 {lab=BN0}
N -880 650 -880 670 {lab=GND}
N -740 410 -740 390 {lab=B1}
N -740 470 -740 490 {lab=GND}
N -740 590 -740 570 {lab=BN1}
N -740 650 -740 670 {lab=GND}
N -600 410 -600 390 {lab=B2}
N -600 470 -600 490 {lab=GND}
N -600 590 -600 570 {lab=BN2}
N -600 650 -600 670 {lab=GND}
N -460 410 -460 390 {lab=B3}
N -460 470 -460 490 {lab=GND}
N -460 590 -460 570 {lab=BN3}
N -460 650 -460 670 {lab=GND}
N -320 410 -320 390 {lab=B4}
N -320 470 -320 490 {lab=GND}
N -320 590 -320 570 {lab=BN4}
N -320 650 -320 670 {lab=GND}
N -180 410 -180 390 {lab=B5}
N -180 470 -180 490 {lab=GND}
N -180 590 -180 570 {lab=BN5}
N -180 650 -180 670 {lab=GND}
N -40 410 -40 390 {lab=B6}
N -40 470 -40 490 {lab=GND}
N -40 590 -40 570 {lab=BN6}
N -40 650 -40 670 {lab=GND}
N 100 410 100 390 {lab=B7}
N 100 470 100 490 {lab=GND}
N 100 590 100 570 {lab=BN7}
N 100 650 100 670 {lab=GND}
C {aquit_mirror_array.sym} 0 0 0 0 {name=xdut}
C {devices/lab_pin.sym} -180 -160 0 0 {name=l1 sig_type=std_logic lab=VG}
C {devices/lab_pin.sym} -180 -140 0 0 {name=l2 sig_type=std_logic lab=B0}
C {devices/lab_pin.sym} -180 -120 0 0 {name=l3 sig_type=std_logic lab=B1}
C {devices/lab_pin.sym} -180 -100 0 0 {name=l4 sig_type=std_logic lab=B2}
C {devices/lab_pin.sym} -180 -80 0 0 {name=l5 sig_type=std_logic lab=B3}
C {devices/lab_pin.sym} -180 -60 0 0 {name=l6 sig_type=std_logic lab=B4}
C {devices/lab_pin.sym} -180 -40 0 0 {name=l7 sig_type=std_logic lab=B5}
C {devices/lab_pin.sym} -180 -20 0 0 {name=l8 sig_type=std_logic lab=B6}
C {devices/lab_pin.sym} -180 0 0 0 {name=l9 sig_type=std_logic lab=B7}
C {devices/lab_pin.sym} -180 20 0 0 {name=l10 sig_type=std_logic lab=BN0}
C {devices/lab_pin.sym} -180 40 0 0 {name=l11 sig_type=std_logic lab=BN1}
C {devices/lab_pin.sym} -180 60 0 0 {name=l12 sig_type=std_logic lab=BN2}
C {devices/lab_pin.sym} -180 80 0 0 {name=l13 sig_type=std_logic lab=BN3}
C {devices/lab_pin.sym} -180 100 0 0 {name=l14 sig_type=std_logic lab=BN4}
C {devices/lab_pin.sym} -180 120 0 0 {name=l15 sig_type=std_logic lab=BN5}
C {devices/lab_pin.sym} -180 140 0 0 {name=l16 sig_type=std_logic lab=BN6}
C {devices/lab_pin.sym} -180 160 0 0 {name=l17 sig_type=std_logic lab=BN7}
C {devices/lab_pin.sym} 180 -160 0 1 {name=l18 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 180 -140 0 1 {name=l19 sig_type=std_logic lab=DUMP}
C {devices/lab_pin.sym} 0 -230 0 1 {name=l20 sig_type=std_logic lab=VDD}
C {devices/vsource.sym} -860 -360 0 0 {name=Vsup value=\{vdd\}}
C {devices/lab_pin.sym} -860 -410 0 1 {name=l21 sig_type=std_logic lab=VDD}
C {devices/gnd.sym} -860 -310 0 0 {name=l22 lab=GND}
C {devices/isource.sym} -720 -360 0 0 {name=Iref value=0.8u}
C {devices/lab_pin.sym} -720 -410 0 1 {name=l23 sig_type=std_logic lab=VG}
C {devices/gnd.sym} -720 -310 0 0 {name=l24 lab=GND}
C {devices/vsource.sym} -580 -360 0 0 {name=Vout value=0.6}
C {devices/lab_pin.sym} -580 -410 0 1 {name=l25 sig_type=std_logic lab=OUT}
C {devices/gnd.sym} -580 -310 0 0 {name=l26 lab=GND}
C {devices/vsource.sym} -440 -360 0 0 {name=Vdump value=0.6}
C {devices/lab_pin.sym} -440 -410 0 1 {name=l27 sig_type=std_logic lab=DUMP}
C {devices/gnd.sym} -440 -310 0 0 {name=l28 lab=GND}
C {devices/vsource.sym} -880 440 0 0 {name=Vb0 value=0}
C {devices/lab_pin.sym} -880 390 0 1 {name=l29 sig_type=std_logic lab=B0}
C {devices/gnd.sym} -880 490 0 0 {name=l30 lab=GND}
C {devices/vsource.sym} -880 620 0 0 {name=Vbn0 value=\{vdd\}}
C {devices/lab_pin.sym} -880 570 0 1 {name=l31 sig_type=std_logic lab=BN0}
C {devices/gnd.sym} -880 670 0 0 {name=l32 lab=GND}
C {devices/vsource.sym} -740 440 0 0 {name=Vb1 value=0}
C {devices/lab_pin.sym} -740 390 0 1 {name=l33 sig_type=std_logic lab=B1}
C {devices/gnd.sym} -740 490 0 0 {name=l34 lab=GND}
C {devices/vsource.sym} -740 620 0 0 {name=Vbn1 value=\{vdd\}}
C {devices/lab_pin.sym} -740 570 0 1 {name=l35 sig_type=std_logic lab=BN1}
C {devices/gnd.sym} -740 670 0 0 {name=l36 lab=GND}
C {devices/vsource.sym} -600 440 0 0 {name=Vb2 value=0}
C {devices/lab_pin.sym} -600 390 0 1 {name=l37 sig_type=std_logic lab=B2}
C {devices/gnd.sym} -600 490 0 0 {name=l38 lab=GND}
C {devices/vsource.sym} -600 620 0 0 {name=Vbn2 value=\{vdd\}}
C {devices/lab_pin.sym} -600 570 0 1 {name=l39 sig_type=std_logic lab=BN2}
C {devices/gnd.sym} -600 670 0 0 {name=l40 lab=GND}
C {devices/vsource.sym} -460 440 0 0 {name=Vb3 value=0}
C {devices/lab_pin.sym} -460 390 0 1 {name=l41 sig_type=std_logic lab=B3}
C {devices/gnd.sym} -460 490 0 0 {name=l42 lab=GND}
C {devices/vsource.sym} -460 620 0 0 {name=Vbn3 value=\{vdd\}}
C {devices/lab_pin.sym} -460 570 0 1 {name=l43 sig_type=std_logic lab=BN3}
C {devices/gnd.sym} -460 670 0 0 {name=l44 lab=GND}
C {devices/vsource.sym} -320 440 0 0 {name=Vb4 value=0}
C {devices/lab_pin.sym} -320 390 0 1 {name=l45 sig_type=std_logic lab=B4}
C {devices/gnd.sym} -320 490 0 0 {name=l46 lab=GND}
C {devices/vsource.sym} -320 620 0 0 {name=Vbn4 value=\{vdd\}}
C {devices/lab_pin.sym} -320 570 0 1 {name=l47 sig_type=std_logic lab=BN4}
C {devices/gnd.sym} -320 670 0 0 {name=l48 lab=GND}
C {devices/vsource.sym} -180 440 0 0 {name=Vb5 value=0}
C {devices/lab_pin.sym} -180 390 0 1 {name=l49 sig_type=std_logic lab=B5}
C {devices/gnd.sym} -180 490 0 0 {name=l50 lab=GND}
C {devices/vsource.sym} -180 620 0 0 {name=Vbn5 value=\{vdd\}}
C {devices/lab_pin.sym} -180 570 0 1 {name=l51 sig_type=std_logic lab=BN5}
C {devices/gnd.sym} -180 670 0 0 {name=l52 lab=GND}
C {devices/vsource.sym} -40 440 0 0 {name=Vb6 value=0}
C {devices/lab_pin.sym} -40 390 0 1 {name=l53 sig_type=std_logic lab=B6}
C {devices/gnd.sym} -40 490 0 0 {name=l54 lab=GND}
C {devices/vsource.sym} -40 620 0 0 {name=Vbn6 value=\{vdd\}}
C {devices/lab_pin.sym} -40 570 0 1 {name=l55 sig_type=std_logic lab=BN6}
C {devices/gnd.sym} -40 670 0 0 {name=l56 lab=GND}
C {devices/vsource.sym} 100 440 0 0 {name=Vb7 value=0}
C {devices/lab_pin.sym} 100 390 0 1 {name=l57 sig_type=std_logic lab=B7}
C {devices/gnd.sym} 100 490 0 0 {name=l58 lab=GND}
C {devices/vsource.sym} 100 620 0 0 {name=Vbn7 value=\{vdd\}}
C {devices/lab_pin.sym} 100 570 0 1 {name=l59 sig_type=std_logic lab=BN7}
C {devices/gnd.sym} 100 670 0 0 {name=l60 lab=GND}
C {devices/code_shown.sym} 300 -480 0 0 {name=CONTROL only_toplevel=true
value="
.control
* ngspice ignores OMP_NUM_THREADS and runs two threads unless num_threads is set
set num_threads=1
let supply = @vsup[dc]
let iout = vector(256)

* one operating point per code
let index = 0
while index < 256
  foreach bit 0 1 2 3 4 5 6 7
    let high = supply * (floor(index / 2^$bit) % 2)
    let low = supply - high
    alter vb$bit dc = $&high
    alter vbn$bit dc = $&low
  end
  op
  let iout[index] = i(vout)
  destroy all
  let index = index + 1
end

* figures
let i_code0_na = iout[0] * 1e9
let i_code255_na = iout[255] * 1e9
echo i_code0_na = $&i_code0_na
echo i_code255_na = $&i_code255_na

* code and output current for the DNL
setplot new
let code = vector(256)
let current = const.iout
setscale code
wrdata mirror_codes.txt current
.endc
"}
