* 3-bit current DAC with its MSB 1 % high, written by wrdata for test_measure
.param code=0
vdd vdd 0 1.2
vmeasure out vdd 0
idac out 0 {1u + 0.1u*(code - 4*floor(code/4)) + 0.404u*floor(code/4)}

.control
let current = vector(8)
let k = 0
while k < 8
  alterparam code = $&k
  reset
  op
  let current[k] = i(vmeasure)
  let k = k + 1
end

* codes as the scale of the written vector
setplot new
let code = vector(8)
let iout = op1.current
setscale code
wrdata dac3_codes.txt iout
.endc
.end
