* short-form tune table with a 3 MHz extra step at code 128, written by wrdata for test_measure_lo
vref ref 0 0

.control
op
setplot new
compose code values 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 31 32 63 64 127 128
+ 240 241 242 243 244 245 246 247 248 249 250 251 252 253 254 255
let f_hz = 2.2e9 + 1.6e6*code + 3e6*floor(code/128)
setscale code
wrdata tune_short_codes.txt f_hz
.endc
.end
