* ofs: input offset from DC sweeps up and down around the reference, chain and comparator as schematics
.include ../spice/echo_comp.spice
.include ../build/spice/echo_comp_schematic.spice
.param vref=0.55

* SUPPLY, BIAS AND TESTER
vsupply vdd 0 {vdd}
ibias vdd ibias 10u
vtest test_en 0 0
vreference ref_source 0 {vref}
rref ref_source ref 50
rinp inp_source inp 50
xdut vdd 0 inp ref ibias test_en out t8 t7 t6 t5 t4 t3 t2 t1 t0 echo_comp_schematic
cload out 0 50f
vinp inp_source 0 dc {vref}

* TRIM CODE
* Mid-code for the untrimmed sweeps.
vt8 t8 0 {vdd}
vt7 t7 0 0
vt6 t6 0 0
vt5 t5 0 0
vt4 t4 0 0
vt3 t3 0 0
vt2 t2 0 0
vt1 t1 0 0
vt0 t0 0 0

* A mismatch draw once let the operating point settle on vbn near -3e16 V, where the bias
* resistor leaves its model's range and carries no current, so the bias line and the current
* input start from their own level. Without the shunt, a few draws solved their operating point
* only by the transient fallback; 1e12 ohm to ground on every node moves no trip level.
.nodeset v(xdut.vbn)=0.45 v(ibias)=0.45
.option method=gear reltol=1e-4 rshunt=1e12
.control
save v(out) v(xdut.stage_p) v(xdut.stage_n)
let reference = @vreference[dc]
let half = @vsupply[dc] / 2
let logic_high = @vsupply[dc]
set logic_high = $&logic_high
set half = $&half
set center = $&reference

* COARSE SWEEP
* Each dc solves its own operating point, which costs as much as a few hundred sweep points, so a
* single coarse sweep in 2 mV steps places the trip level. Each dc opens a plot of its own, so the
* levels are kept as variables.
let low = reference - 0.04
let high = reference + 0.04
dc vinp $&low $&high 2m
let trip_up = 0
meas dc trip_up when v(out)=$&half rise=1
if trip_up eq 0
  echo Error: the coarse sweep does not trip
  set failed
end
let low = trip_up - 4m
let high = trip_up + 4m
set low = $&low
set high = $&high

* FINE SWEEPS
* 0.1 mV steps over 4 mV either side of the coarse level. A hysteresis beyond that leaves one
* sweep without its edge. The output must start and end on opposite sides of vdd/2.
dc vinp $low $high 0.1m
let first = v(out)[0]
let last = v(out)[length(v(out)) - 1]
let trip_up = 0
meas dc trip_up when v(out)=$&half rise=1
if trip_up eq 0 or first gt half or last lt half
  echo Error: the fine upward sweep does not trip once
  set failed
end
set up = $&trip_up
dc vinp $high $low -0.1m
let first = v(out)[0]
let last = v(out)[length(v(out)) - 1]
let trip_down = 0
meas dc trip_down when v(out)=$&half fall=1
if trip_down eq 0 or first lt half or last gt half
  echo Error: the fine downward sweep does not trip once
  set failed
end
set down = $&trip_down

let offset_mv = (($up + $down) / 2 - $center) * 1000
let hysteresis_mv = ($up - $down) * 1000
if $?failed
  echo Error: no offset from this sample
  quit 1
end
print offset_mv hysteresis_mv

* TRIM GAIN
* The first receiver is linear over a few mV about balance, so two codes against two input
* levels at the mid-code trip give the trip's shift per code. Each analysis opens a plot of its
* own, so results are kept as variables.
let trip_mid = ($up + $down) / 2
set trip_mid = $&trip_mid
let level = $trip_mid - 0.5m
alter vinp dc = $&level
op
let receiver = v(xdut.stage_p) - v(xdut.stage_n)
set receiver_low = $&receiver
let level = $trip_mid + 0.5m
alter vinp dc = $&level
op
let receiver = v(xdut.stage_p) - v(xdut.stage_n)
set receiver_high = $&receiver
alter vinp dc = $trip_mid
alter vt4 dc = $logic_high
op
let receiver = v(xdut.stage_p) - v(xdut.stage_n)
set receiver_up = $&receiver
alter vt4 dc = 0
alter vt8 dc = 0
foreach bit 7 6 5 4
  alter vt$bit dc = $logic_high
end
op
let receiver = v(xdut.stage_p) - v(xdut.stage_n)
set receiver_down = $&receiver

* 272 against 240 codes, over 1 mV of input
let per_code = -($receiver_up - $receiver_down) / 32 / (($receiver_high - $receiver_low) / 1m)
if per_code le 0
  echo Error: the trim code does not raise the trip point
  quit 1
end
set per_code = $&per_code
let target = 256 + ($center - $trip_mid) / per_code
set target = $&target
let code = floor(target)
if code lt 0
  let code = 0
end
if code gt 510
  let code = 510
end
set code = $&code

* BRACKET
* At the reference, out must be high at the lower code and low at the next one. A miss moves
* the pair by one code, a few times at most.
alter vinp dc = $center
set tries = 0
set found = 0
while $found eq 0
  foreach step 0 1
    let rest = $code + $step
    foreach bit 8 7 6 5 4 3 2 1 0
      let weight = 2^$bit
      if rest ge weight
        alter vt$bit dc = $logic_high
        let rest = rest - weight
      else
        alter vt$bit dc = 0
      end
    end
    op
    let level = v(out)
    if $step eq 0
      set out_low = $&level
    else
      set out_high = $&level
    end
  end
  let next = $code
  if $out_low lt $half
    let next = $code - 1
  else
    if $out_high gt $half
      let next = $code + 1
    else
      set found = 1
    end
  end
  set code = $&next
  let tries = $tries + 1
  set tries = $&tries
  if $tries gt 6 or $code lt 0 or $code gt 510
    echo Error: no code pair brackets the reference
    quit 1
  end
end

* The nearer of the pair by the trim gain
if ($target - $code) gt 0.5
  let next = $code + 1
  set code = $&next
end
let rest = $code
foreach bit 8 7 6 5 4 3 2 1 0
  let weight = 2^$bit
  if rest ge weight
    alter vt$bit dc = $logic_high
    let rest = rest - weight
  else
    alter vt$bit dc = 0
  end
end

* RESIDUAL
* 10 uV steps over 1 mV either side of the reference, up and down.
let low = $center - 1m
let high = $center + 1m
set low = $&low
set high = $&high
dc vinp $low $high 0.01m
let first = v(out)[0]
let last = v(out)[length(v(out)) - 1]
let trimmed_up = 0
meas dc trimmed_up when v(out)=$half rise=1
if trimmed_up eq 0 or first gt $half or last lt $half
  echo Error: the trimmed upward sweep does not trip once
  quit 1
end
set trimmed_up = $&trimmed_up
dc vinp $high $low -0.01m
let first = v(out)[0]
let last = v(out)[length(v(out)) - 1]
let trimmed_down = 0
meas dc trimmed_down when v(out)=$half fall=1
if trimmed_down eq 0 or first lt $half or last gt $half
  echo Error: the trimmed downward sweep does not trip once
  quit 1
end
set trimmed_down = $&trimmed_down
let residual_mv = abs(($trimmed_up + $trimmed_down) / 2 - $center) * 1000
let trim_code = $code
let trim_step_mv = $per_code * 1000
print residual_mv trim_code trim_step_mv
rusage time
.endc
.end
