* 2.36 GHz square at 40 % duty from 0.3 ns, written by wrdata for test_measure_lo
.param period={1/2.36g}
vlo lo 0 pulse(0 1.2 0.3n 20p 20p {0.4*period - 20p} {period})

.control
tran 10p 6n
wrdata lo_pulse_wave.txt v(lo)
.endc
.end
