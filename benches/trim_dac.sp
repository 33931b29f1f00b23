* trim_dac: range, largest step and monotonicity of the trim DAC over every code, referred to the input
.include ../build/xschem/ec_bias.spice
.include ../build/xschem/ec_input.spice
.include ../build/xschem/ec_trim.spice
.include ../build/xschem/ec_limamp_first.spice

* SUPPLY AND BIAS
vsupply vdd 0 {vdd}
ibias vdd ibias 10u
xbias vdd 0 ibias vbn vbp ec_bias

* INPUT STAGE
* As in inp_dc, with a DAC of its own at mid-code and its route on the fold nodes. itest
* steers a test current from one fold node to the other for the current division.
vcm common 0 dc 0.55
vdifference common inp_side dc 0
rinp inp_side inp 50
rref common ref 50
xinput vdd 0 inp ref vbn vbp stage_p stage_n fold_p fold_n ec_input
xinput_trim vdd 0 vbn vbp vdd 0 0 0 0 0 0 0 0 fold_p fold_n ec_trim
xwire_trim_p fold_p 0 cparasitic c=2f
xwire_trim_n fold_n 0 cparasitic c=2f
itest fold_p fold_n dc 0
vsense_p stage_p receive_p 0
vsense_n stage_n receive_n 0
xreceiver vdd 0 vbn vbp receive_p receive_n next_p next_n ec_limamp_first
vnext_p next_p 0 0.7
vnext_n next_n 0 0.7

* DAC UNDER TEST
* Its outputs are held at the fold nodes' voltage, which the control block reads from the input
* stage at 0.55 V and sets before the sweep. The sweep runs in Gray order, decoded here into CMOS
* levels, so that one bit changes from point to point. In binary order one of 30 samples
* converged at code 472 to a point 2.8 uA off its neighbours.
vcode code 0 dc 0
bt8 t8 0 v = {vdd} * abs((floor((v(code) + 0.5) / 256) - 2 * floor((v(code) + 0.5) / 512)) - (floor((v(code) + 0.5) / 512) - 2 * floor((v(code) + 0.5) / 1024)))
bt7 t7 0 v = {vdd} * abs((floor((v(code) + 0.5) / 128) - 2 * floor((v(code) + 0.5) / 256)) - (floor((v(code) + 0.5) / 256) - 2 * floor((v(code) + 0.5) / 512)))
bt6 t6 0 v = {vdd} * abs((floor((v(code) + 0.5) / 64) - 2 * floor((v(code) + 0.5) / 128)) - (floor((v(code) + 0.5) / 128) - 2 * floor((v(code) + 0.5) / 256)))
bt5 t5 0 v = {vdd} * abs((floor((v(code) + 0.5) / 32) - 2 * floor((v(code) + 0.5) / 64)) - (floor((v(code) + 0.5) / 64) - 2 * floor((v(code) + 0.5) / 128)))
bt4 t4 0 v = {vdd} * abs((floor((v(code) + 0.5) / 16) - 2 * floor((v(code) + 0.5) / 32)) - (floor((v(code) + 0.5) / 32) - 2 * floor((v(code) + 0.5) / 64)))
bt3 t3 0 v = {vdd} * abs((floor((v(code) + 0.5) / 8) - 2 * floor((v(code) + 0.5) / 16)) - (floor((v(code) + 0.5) / 16) - 2 * floor((v(code) + 0.5) / 32)))
bt2 t2 0 v = {vdd} * abs((floor((v(code) + 0.5) / 4) - 2 * floor((v(code) + 0.5) / 8)) - (floor((v(code) + 0.5) / 8) - 2 * floor((v(code) + 0.5) / 16)))
bt1 t1 0 v = {vdd} * abs((floor((v(code) + 0.5) / 2) - 2 * floor((v(code) + 0.5) / 4)) - (floor((v(code) + 0.5) / 4) - 2 * floor((v(code) + 0.5) / 8)))
bt0 t0 0 v = {vdd} * abs((floor((v(code) + 0.5) / 1) - 2 * floor((v(code) + 0.5) / 2)) - (floor((v(code) + 0.5) / 2) - 2 * floor((v(code) + 0.5) / 4)))
xdut vdd 0 vbn vbp t8 t7 t6 t5 t4 t3 t2 t1 t0 trim_p trim_n ec_trim
vhold_p trim_p 0 dc 1
vhold_n trim_n 0 dc 1

* The operating point starts near its solution, which saves most of the gmin stepping. itl2 is
* raised to 100 because at 50 one code point of a sample fell back to a transient operating point
* and read 250 nA off its neighbours.
.nodeset v(vbn)=0.45 v(vbp)=0.75 v(xdut.vunit)=0.4 v(xdut.vret)=0.63 v(xdut.vstack)=0.75
+ v(xinput_trim.vunit)=0.4 v(xinput_trim.vret)=0.63 v(xinput_trim.vstack)=0.75
.option method=gear reltol=1e-4 itl2=100
.control

* GM AGAINST REFERENCE
* From inp to the differential output current, by 1 mV about balance as in inp_dc, in one
* nested sweep that takes the two points of each reference in turn.
dc vdifference -0.5m 0.5m 1m vcm 0.15 0.95 0.1
set gm_plot = $curplot
let output = i(vsense_p) - i(vsense_n)
if length(output) ne 18
  echo Error: the gm sweep has no 18 points
  quit 1
end
let gm = vector(9)
let index = 0
foreach level 15 25 35 45 55 65 75 85 95
  let gm[index] = -(output[2 * index + 1] - output[2 * index]) / 0.001
  let gm_us = gm[index] * 1e6
  echo gm_{$level}_us = $&gm_us
  let index = index + 1
end
if vecmin(gm) le 0
  echo Error: no positive gm
  quit 1
end
let gm_min_us = vecmin(gm) * 1e6
let gm_max_us = vecmax(gm) * 1e6
let fold_v = (v(fold_p)[8] + v(fold_p)[9] + v(fold_n)[8] + v(fold_n)[9]) / 4
print gm_min_us gm_max_us fold_v
set fold_held = $&fold_v

* CURRENT DIVISION AT THE FOLD NODES
* The fold node passes the DAC's current to the output through the common-gate device, less
* what the fold source, the pair and the DAC's return take as their output conductance. alpha
* is the output current over the differential current that itest sinks (twice its value).
dc itest -0.5u 0.5u 1u vcm 0.15 0.95 0.1
let output = i(vsense_p) - i(vsense_n)
if length(output) ne 18
  echo Error: the current-division sweep has no 18 points
  quit 1
end
let referred = vector(9)
let index = 0
foreach level 15 25 35 45 55 65 75 85 95
  let alpha = -(output[2 * index + 1] - output[2 * index]) / 2u
  echo alpha_{$level} = $&alpha
  let referred[index] = alpha / {$gm_plot}.gm[index]
  let index = index + 1
end
set referred_plot = $curplot

* EVERY CODE
* The DAC's differential current is what it sinks from trim_p over trim_n, which a higher code
* raises, so the trip point rises with it. It is referred to the input by alpha over gm, the
* smallest of the nine references for the range and the largest for the step.
* A point whose Newton iteration fails falls back silently to a transient operating point, which
* can land microamps off, so the codes are swept from both ends and every doubtful point is solved
* again with a fresh op below.
alter vhold_p dc = $fold_held
alter vhold_n dc = $fold_held
dc vcode 511 0 -1
set downward_plot = $curplot
let swept = i(vhold_n) - i(vhold_p)
if length(swept) ne 512
  echo Error: the downward code sweep has no 512 points
  quit 1
end
dc vcode 0 511 1
set upward_plot = $curplot
let swept = i(vhold_n) - i(vhold_p)
if length(swept) ne 512
  echo Error: the upward code sweep has no 512 points
  quit 1
end

* BACK TO CODE ORDER
let count = v(code)
let gray = 0 * count
let weight = 1
repeat 9
  let gray = gray + weight * abs((floor((count + 0.5) / weight) - 2 * floor((count + 0.5) / (2 * weight))) - (floor((count + 0.5) / (2 * weight)) - 2 * floor((count + 0.5) / (4 * weight))))
  let weight = 2 * weight
end
let dac = 0 * swept - 1
let downward = 0 * swept - 1
let setting = 0 * swept - 1
let index = 0
repeat 512
  let position = gray[index]
  let dac[position] = swept[index]
  let downward[position] = {$downward_plot}.swept[511 - index]
  let setting[position] = count[index]
  let index = index + 1
end
if vecmin(dac) eq -1
  echo Error: a code was not swept
  quit 1
end

* DOUBTFUL POINTS
* A point is doubtful where the two sweeps differ by more than 5 nA, a tenth of a unit against
* about 0.2 nA between clean sweeps at slow. A fresh op must then agree with one of the sweeps
* within 5 nA, or the point has no trusted solution and the run fails. The segment carries are
* about a quarter short of the mean step in every run and are real, so steps are not screened.
let resolved_codes = 0
let index = 0
repeat 512
  if abs(dac[index] - downward[index]) gt 5n
    let value = setting[index]
    alter vcode dc = $&value
    op
    set fresh_plot = $curplot
    let fresh = i(vhold_n) - i(vhold_p)
    setplot $upward_plot
    let fresh = {$fresh_plot}.fresh
    destroy $fresh_plot
    if abs(fresh - dac[index]) gt 5n
      if abs(fresh - downward[index]) gt 5n
        echo Error: code $&index has no solution that two solves agree on
        quit 1
      end
    end
    let dac[index] = fresh
    let resolved_codes = resolved_codes + 1
  end
  let index = index + 1
end

let step = dac[1,511] - dac[0,510]
let range_mv = dac[511]
if -dac[0] lt range_mv
  let range_mv = -dac[0]
end
let range_mv = range_mv * vecmin({$referred_plot}.referred) * 1000
let step_max_mv = vecmax(step) * vecmax({$referred_plot}.referred) * 1000
let step_min_na = vecmin(step) * 1e9
let unit_na = (dac[511] - dac[0]) / 1022 * 1e9
let gain_055_mv = (dac[511] - dac[0]) / 511 * {$referred_plot}.referred[4] * 1000
print unit_na gain_055_mv range_mv step_max_mv step_min_na resolved_codes
rusage time
.endc
.end
