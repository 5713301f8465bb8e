* LO and LOB pairs at four codes, written as the tune bench writes them, for test_tune_duty
*
* code  period  LO high  LOB falls after LO rises  LOB rises after LO falls
*    0  450 ps   225 ps      3 ps                     -4 ps
*    1  449 ps   247 ps     -2 ps                      2 ps
*  254  400 ps   179.6 ps    9 ps                     10.5 ps
*  255  399 ps   200 ps     -6 ps                      1 ps
* With 20 ps edges LO crosses 0.6 V rising at 110 ps + n T. LOB's delay is 100 ps + its first
* offset, and its width LO high + its first offset - its second - 20 ps.
vlo lo 0 pulse(0 1.2 100p 20p 20p 205p 450p)
vlob lob 0 pulse(1.2 0 103p 20p 20p 198p 450p)

.control
set num_threads=1
set wr_singlescale
let half = 0.6
let settle = 1n
compose codes values 0 1 254 255
compose periods values 450p 449p 400p 399p
compose lo_widths values 205p 227p 159.6p 180p
compose lob_delays values 103p 98p 109p 94p
compose lob_widths values 198p 231p 161.1p 187p
let freq = codes * 0
let index = 0
while index < length(codes)
  let code = codes[index]
  let period = periods[index]
  let lo_width = lo_widths[index]
  let lob_delay = lob_delays[index]
  let lob_width = lob_widths[index]
  alter @vlo[pulse] = [ 0 1.2 100p 20p 20p $&lo_width $&period ]
  alter @vlob[pulse] = [ 1.2 0 $&lob_delay 20p 20p $&lob_width $&period ]
  tran 1p 7n 0 10p

  * as the bench: the window from the settling time on, f over 10 periods at LO
  let first_sample = floor(length(time) * (1 - mean(time ge settle)) + 0.5)
  let last_sample = length(time) - 1
  let t_window = time[first_sample, last_sample]
  let lo_window = v(lo)[first_sample, last_sample]
  let lob_window = v(lob)[first_sample, last_sample]
  meas tran t_first when v(lo)=$&half rise=1 td=$&settle
  meas tran t_last when v(lo)=$&half rise=11 td=$&settle
  let freq[index] = 10 / (t_last - t_first)
  setscale t_window
  wrdata tune_wave_{$&code}.txt lo_window lob_window
  destroy all
  let index = index + 1
end

setplot new
let code = const.codes
let f = const.freq
setscale code
wrdata tune_codes.txt f
.endc
.end
