* trim_dac: range, largest step and monotonicity of the trim DAC over every code, referred to the input
.include ../build/xschem/ec_bias.spice
.include ../build/xschem/ec_input.spice
.include ../build/xschem/ec_trim.spice
.include ../build/xschem/ec_limamp_first.spice

* SUPPLY AND BIAS
vsupply vdd 0 {vdd}
ibias vdd ibias 10u
xbias vdd 0 ibias vbn vbp ec_bias

* INPUT STAGE FOR ITS GM
* As in inp_dc, with its own DAC at mid-code on the fold nodes.
vcm common 0 dc 0.55
vdifference common inp_side dc 0
rinp inp_side inp 50
rref common ref 50
xinput vdd 0 inp ref vbn vbp stage_p stage_n fold_p fold_n ec_input
xinput_trim vdd 0 vbn vbp vdd 0 0 0 0 0 0 0 0 fold_p fold_n ec_trim
vsense_p stage_p receive_p 0
vsense_n stage_n receive_n 0
xreceiver vdd 0 vbn vbp receive_p receive_n next_p next_n ec_limamp_first
vnext_p next_p 0 0.7
vnext_n next_n 0 0.7

* DAC UNDER TEST
* Its outputs are held at the fold nodes' voltage, which the control block reads from the
* input stage at 0.55 V and sets before the sweep. The code source is decoded into CMOS levels.
vcode code 0 dc 0
bt8 t8 0 v = {vdd} * (floor((v(code) + 0.5) / 256) - 2 * floor((v(code) + 0.5) / 512))
bt7 t7 0 v = {vdd} * (floor((v(code) + 0.5) / 128) - 2 * floor((v(code) + 0.5) / 256))
bt6 t6 0 v = {vdd} * (floor((v(code) + 0.5) / 64) - 2 * floor((v(code) + 0.5) / 128))
bt5 t5 0 v = {vdd} * (floor((v(code) + 0.5) / 32) - 2 * floor((v(code) + 0.5) / 64))
bt4 t4 0 v = {vdd} * (floor((v(code) + 0.5) / 16) - 2 * floor((v(code) + 0.5) / 32))
bt3 t3 0 v = {vdd} * (floor((v(code) + 0.5) / 8) - 2 * floor((v(code) + 0.5) / 16))
bt2 t2 0 v = {vdd} * (floor((v(code) + 0.5) / 4) - 2 * floor((v(code) + 0.5) / 8))
bt1 t1 0 v = {vdd} * (floor((v(code) + 0.5) / 2) - 2 * floor((v(code) + 0.5) / 4))
bt0 t0 0 v = {vdd} * (floor(v(code) + 0.5) - 2 * floor((v(code) + 0.5) / 2))
xdut vdd 0 vbn vbp t8 t7 t6 t5 t4 t3 t2 t1 t0 trim_p trim_n ec_trim
vhold_p trim_p 0 dc 1
vhold_n trim_n 0 dc 1

.option method=gear reltol=1e-4
.control

* GM AGAINST REFERENCE
* From inp to the differential output current, by 1 mV about balance, as in inp_dc.
set gm_low = 1e9
set gm_high = 0
foreach level 15 25 35 45 55 65 75 85 95
  let common_level = $level / 100
  alter vcm dc = $&common_level
  dc vdifference -0.5m 0.5m 1m
  let output = i(vsense_p) - i(vsense_n)
  let gm_us = -(output[1] - output[0]) / 0.001 * 1e6
  echo gm_{$level}_us = $&gm_us
  if gm_us lt $gm_low
    set gm_low = $&gm_us
  end
  if gm_us gt $gm_high
    set gm_high = $&gm_us
  end
  if $level eq 55
    set gm_middle = $&gm_us
  end
end
if $gm_low le 0
  echo Error: no positive gm
  quit 1
end

* FOLD NODES
alter vcm dc = 0.55
op
let fold_v = (v(fold_p) + v(fold_n)) / 2
print fold_v
alter vhold_p dc = $&fold_v
alter vhold_n dc = $&fold_v

* EVERY CODE
* The shift is the differential current that the cell sinks from trim_p over trim_n, which
* a higher code raises, so the trip point rises with it.
dc vcode 0 511 1
let shift = i(vhold_n) - i(vhold_p)
if length(shift) ne 512
  echo Error: the code sweep has no 512 points
  quit 1
end
let step = shift[1,511] - shift[0,510]
let low_end = -shift[0]
let high_end = shift[511]
let range_mv = low_end
if high_end lt low_end
  let range_mv = high_end
end
let gm_min_us = $gm_low
let gm_max_us = $gm_high
let gm_055_us = $gm_middle
let range_mv = range_mv / (gm_max_us * 1e-6) * 1000
let step_max_mv = vecmax(step) / (gm_min_us * 1e-6) * 1000
let step_min_na = vecmin(step) * 1e9
let gain_055_mv = (shift[511] - shift[0]) / 511 / (gm_055_us * 1e-6) * 1000
let unit_na = (shift[511] - shift[0]) / 1022 * 1e9
print gm_min_us gm_max_us gm_055_us unit_na gain_055_mv range_mv step_max_mv step_min_na
rusage time
.endc
.end
