* ofs: input offset from DC sweeps up and down around the reference
.include ../spice/echo_comp.spice
.param vref=0.55

* SUPPLY, BIAS AND TESTER
vsupply vdd 0 {vdd}
ibias vdd ibias 10u
vtest test_en 0 0
vreference ref_source 0 {vref}
rref ref_source ref 50
rinp inp_source inp 50
xdut vdd 0 inp ref ibias test_en out echo_comp
cload out 0 50f
vinp inp_source 0 dc {vref}

.option method=gear reltol=1e-4
.control
save v(out)
let reference = @vreference[dc]
let half = @vsupply[dc] / 2
let low = reference - 0.04
let high = reference + 0.04
set center = $&reference

* Each dc opens a plot of its own, so the trip levels are kept as variables.
dc vinp $&low $&high 0.1m
meas dc trip_up when v(out)=$&half rise=1
set up = $&trip_up
dc vinp $&high $&low -0.1m
meas dc trip_down when v(out)=$&half fall=1
set down = $&trip_down
let offset_mv = (($up + $down) / 2 - $center) * 1000
let hysteresis_mv = ($up - $down) * 1000
print offset_mv hysteresis_mv
rusage time
.endc
.end
