v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {every code} -900 -560 0 0 0.4 0.4 {}
T {supply and reference} -900 -460 0 0 0.4 0.4 {}
T {enable, rising at t = 0} -600 -460 0 0 0.4 0.4 {}
T {bench loads} 300 -460 0 0 0.4 0.4 {}
T {code, set by alter} -900 300 0 0 0.4 0.4 {}
N 0 -140 0 -160 {lab=VDD}
N 0 140 0 160 {lab=GND}
N -100 -80 -120 -80 {lab=IREF}
N -100 -60 -120 -60 {lab=EN}
N -100 -40 -120 -40 {lab=CODE0}
N -100 -20 -120 -20 {lab=CODE1}
N -100 0 -120 0 {lab=CODE2}
N -100 20 -120 20 {lab=CODE3}
N -100 40 -120 40 {lab=CODE4}
N -100 60 -120 60 {lab=CODE5}
N -100 80 -120 80 {lab=CODE6}
N -100 100 -120 100 {lab=CODE7}
N 100 0 120 0 {lab=LO}
N 100 20 120 20 {lab=LOB}
N -860 -390 -860 -410 {lab=VDD}
N -860 -330 -860 -310 {lab=GND}
N -720 -390 -720 -410 {lab=VDD}
N -720 -330 -720 -310 {lab=IREF}
N -560 -390 -560 -410 {lab=EN}
N -560 -330 -560 -310 {lab=GND}
N 340 -390 340 -410 {lab=LO}
N 340 -330 340 -310 {lab=GND}
N 480 -390 480 -410 {lab=LOB}
N 480 -330 480 -310 {lab=GND}
N -860 410 -860 390 {lab=CODE0}
N -860 470 -860 490 {lab=GND}
N -720 410 -720 390 {lab=CODE1}
N -720 470 -720 490 {lab=GND}
N -580 410 -580 390 {lab=CODE2}
N -580 470 -580 490 {lab=GND}
N -440 410 -440 390 {lab=CODE3}
N -440 470 -440 490 {lab=GND}
N -300 410 -300 390 {lab=CODE4}
N -300 470 -300 490 {lab=GND}
N -160 410 -160 390 {lab=CODE5}
N -160 470 -160 490 {lab=GND}
N -20 410 -20 390 {lab=CODE6}
N -20 470 -20 490 {lab=GND}
N 120 410 120 390 {lab=CODE7}
N 120 470 120 490 {lab=GND}
C {aquit_lo.sym} 0 0 0 0 {name=xdut}
C {devices/lab_pin.sym} 0 -160 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 0 160 0 1 {name=l2 sig_type=std_logic lab=GND}
C {devices/lab_pin.sym} -120 -80 0 0 {name=l3 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} -120 -60 0 0 {name=l4 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} -120 -40 0 0 {name=l5 sig_type=std_logic lab=CODE0}
C {devices/lab_pin.sym} -120 -20 0 0 {name=l6 sig_type=std_logic lab=CODE1}
C {devices/lab_pin.sym} -120 0 0 0 {name=l7 sig_type=std_logic lab=CODE2}
C {devices/lab_pin.sym} -120 20 0 0 {name=l8 sig_type=std_logic lab=CODE3}
C {devices/lab_pin.sym} -120 40 0 0 {name=l9 sig_type=std_logic lab=CODE4}
C {devices/lab_pin.sym} -120 60 0 0 {name=l10 sig_type=std_logic lab=CODE5}
C {devices/lab_pin.sym} -120 80 0 0 {name=l11 sig_type=std_logic lab=CODE6}
C {devices/lab_pin.sym} -120 100 0 0 {name=l12 sig_type=std_logic lab=CODE7}
C {devices/lab_pin.sym} 120 0 0 1 {name=l13 sig_type=std_logic lab=LO}
C {devices/lab_pin.sym} 120 20 0 1 {name=l14 sig_type=std_logic lab=LOB}
C {devices/vsource.sym} -860 -360 0 0 {name=Vsup value=\{vdd\}}
C {devices/lab_pin.sym} -860 -410 0 1 {name=l15 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -860 -310 0 1 {name=l16 sig_type=std_logic lab=GND}
C {devices/isource.sym} -720 -360 0 0 {name=Iref value=\{iref\}}
C {devices/lab_pin.sym} -720 -410 0 1 {name=l17 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -720 -310 0 1 {name=l18 sig_type=std_logic lab=IREF}
C {devices/vsource.sym} -560 -360 0 0 {name=Ven value="pwl(0 0 20p \{vdd\})"}
C {devices/lab_pin.sym} -560 -410 0 1 {name=l19 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} -560 -310 0 1 {name=l20 sig_type=std_logic lab=GND}
C {devices/capa.sym} 340 -360 0 0 {name=Clo value=30f}
C {devices/lab_pin.sym} 340 -410 0 1 {name=l21 sig_type=std_logic lab=LO}
C {devices/lab_pin.sym} 340 -310 0 1 {name=l22 sig_type=std_logic lab=GND}
C {devices/capa.sym} 480 -360 0 0 {name=Clob value=30f}
C {devices/lab_pin.sym} 480 -410 0 1 {name=l23 sig_type=std_logic lab=LOB}
C {devices/lab_pin.sym} 480 -310 0 1 {name=l24 sig_type=std_logic lab=GND}
C {devices/vsource.sym} -860 440 0 0 {name=Vcode0 value=0}
C {devices/lab_pin.sym} -860 390 0 1 {name=l25 sig_type=std_logic lab=CODE0}
C {devices/lab_pin.sym} -860 490 0 1 {name=l26 sig_type=std_logic lab=GND}
C {devices/vsource.sym} -720 440 0 0 {name=Vcode1 value=0}
C {devices/lab_pin.sym} -720 390 0 1 {name=l27 sig_type=std_logic lab=CODE1}
C {devices/lab_pin.sym} -720 490 0 1 {name=l28 sig_type=std_logic lab=GND}
C {devices/vsource.sym} -580 440 0 0 {name=Vcode2 value=0}
C {devices/lab_pin.sym} -580 390 0 1 {name=l29 sig_type=std_logic lab=CODE2}
C {devices/lab_pin.sym} -580 490 0 1 {name=l30 sig_type=std_logic lab=GND}
C {devices/vsource.sym} -440 440 0 0 {name=Vcode3 value=0}
C {devices/lab_pin.sym} -440 390 0 1 {name=l31 sig_type=std_logic lab=CODE3}
C {devices/lab_pin.sym} -440 490 0 1 {name=l32 sig_type=std_logic lab=GND}
C {devices/vsource.sym} -300 440 0 0 {name=Vcode4 value=0}
C {devices/lab_pin.sym} -300 390 0 1 {name=l33 sig_type=std_logic lab=CODE4}
C {devices/lab_pin.sym} -300 490 0 1 {name=l34 sig_type=std_logic lab=GND}
C {devices/vsource.sym} -160 440 0 0 {name=Vcode5 value=0}
C {devices/lab_pin.sym} -160 390 0 1 {name=l35 sig_type=std_logic lab=CODE5}
C {devices/lab_pin.sym} -160 490 0 1 {name=l36 sig_type=std_logic lab=GND}
C {devices/vsource.sym} -20 440 0 0 {name=Vcode6 value=0}
C {devices/lab_pin.sym} -20 390 0 1 {name=l37 sig_type=std_logic lab=CODE6}
C {devices/lab_pin.sym} -20 490 0 1 {name=l38 sig_type=std_logic lab=GND}
C {devices/vsource.sym} 120 440 0 0 {name=Vcode7 value=0}
C {devices/lab_pin.sym} 120 390 0 1 {name=l39 sig_type=std_logic lab=CODE7}
C {devices/lab_pin.sym} 120 490 0 1 {name=l40 sig_type=std_logic lab=GND}
C {devices/code_shown.sym} 700 -480 0 0 {name=CONTROL only_toplevel=true
value="
.control
* ngspice ignores OMP_NUM_THREADS and runs two threads unless num_threads is set
set num_threads=1
set wr_singlescale
let supply = @vsup[dc]
let half = supply / 2

* codes
let codes = vector(256)

* VBN and VBP take a few ns to recover from the start of the ring. From 6 ns, f is
* within 0.12 LSB of a 40 ns run at every corner; from 5 ns the first bias read one LSB high.
let settle = 6n

* One fixed step for every code of the run, a 50th of the first code's period at 85 % of its
* frequency and never below 10 ps. Its error in f is smooth over the codes and cancels in the
* steps, whereas a step that changes from code to code, or ngspice's own step control, adds up
* to 1 MHz of noise. A probe run at the first code sizes it.
let fine = 10p

* the probe, at a coarse step, allows 13 periods at 1 GHz, below the slowest corner of the ring core
* (1.75 GHz), so a slower ring fails here; every code then allows 14 periods of the code before
* it, since f rises with the code, which holds the 10 periods of duty and skew after LO's second rise
let stop = settle + 13 / 1e9
let freq = codes * 0
let code = codes[0]
foreach bit 0 1 2 3 4 5 6 7
  let level = supply * (floor(code / 2^$bit) % 2)
  alter vcode$bit dc = $&level
end
let stop = 40p * ceil(stop / 40p)
tran 2p $&stop 0 40p
let t_first = 0
let t_last = 0
meas tran t_first when v(lo)=$&half rise=1 td=$&settle
meas tran t_last when v(lo)=$&half rise=11 td=$&settle
if t_last <= t_first
  echo error: no oscillation in the probe run at code $&code
  quit 1
end
let freq[0] = 10 / (t_last - t_first)
destroy all
let step = 1 / (50 * 0.85 * freq[0])
if step < fine
  let step = fine
end
let stop = settle + 14 / freq[0]
let index = 0
while index < length(codes)
  let code = codes[index]
  foreach bit 0 1 2 3 4 5 6 7
    let level = supply * (floor(code / 2^$bit) % 2)
    alter vcode$bit dc = $&level
  end
  * a stop time off the step grid has ended runs with a vanishing last step
  let stop = step * ceil(stop / step)
  tran 2p $&stop 0 $&step

  * LO and LOB from the settling time on
  let first_sample = floor(length(time) * (1 - mean(time ge settle)) + 0.5)
  let last_sample = length(time) - 1
  let t_window = time[first_sample, last_sample]
  let lo_window = v(lo)[first_sample, last_sample]
  let lob_window = v(lob)[first_sample, last_sample]

  * A partial swing can still cross VDD/2 and give a frequency, so it stops the bench.
  let low = 0.1 * supply
  let high = 0.9 * supply
  if vecmin(lo_window) ge low or vecmax(lo_window) le high or vecmin(lob_window) ge low or vecmax(lob_window) le high
    echo error: LO or LOB does not swing from below 10 % to above 90 % of VDD at code $&code
    quit 1
  end

  * 10 periods at LO, crossings at VDD/2
  let t_first = 0
  let t_last = 0
  meas tran t_first when v(lo)=$&half rise=1 td=$&settle
  meas tran t_last when v(lo)=$&half rise=11 td=$&settle
  if t_last <= t_first
    echo error: LO does not oscillate at code $&code
    quit 1
  end
  let frequency = 10 / (t_last - t_first)
  let freq[index] = frequency
  if code = 0
    let f_probe_code0_ghz = frequency / 1e9
    echo f_probe_code0_ghz = $&f_probe_code0_ghz
  end

  * time, LO and LOB for duty and skew in tune_post.py
  setscale t_window
  wrdata tune_wave_\{$&code\}.txt lo_window lob_window
  destroy all
  let stop = settle + 14 / freq[index]
  let index = index + 1
end

* code and frequency in Hz
setplot new
let code = const.codes
let f = const.freq
setscale code
wrdata tune_codes.txt f
.endc
"}
