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
xdut vdd 0 inp ref ibias test_en out vdd 0 0 0 0 0 0 0 0 echo_comp_schematic
cload out 0 50f
vinp inp_source 0 dc {vref}

* A mismatch draw once let the operating point settle on vbn near -3e16 V, where the bias
* resistor leaves its model's range and carries no current, so the bias line starts from its own level.
.nodeset v(xdut.vbn)=0.45
.option method=gear reltol=1e-4
.control
save v(out)
let reference = @vreference[dc]
let half = @vsupply[dc] / 2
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
else
  print offset_mv hysteresis_mv
end
rusage time
.endc
.end
