* bias_start: bias and comparator coming up on a supply ramp
.include ../spice/echo_comp.spice
.param vref=0.55

* SUPPLY, BIAS AND TESTER
* The supply ramps from zero in 1 us with the bench current already applied.
vsupply vdd 0 pwl(0 0 1u {vdd})
ibias vdd ibias 10u
vtest test_en 0 0
vreference ref_source 0 {vref}
rref ref_source ref 50
vinp inp_source 0 {vref-0.1}
rinp inp_source inp 50
xdut vdd 0 inp ref ibias test_en out echo_comp
cload out 0 50f

.option method=gear reltol=1e-4
.control
save v(vdd) v(xdut.vbp) v(xdut.vbn) i(vsupply)
tran 1n 4u uic
meas tran vbp_end find v(xdut.vbp) at=4u
meas tran vdd_end find v(vdd) at=4u
meas tran current_end find i(vsupply) at=4u
let vbp_error = abs(v(xdut.vbp) - vbp_end)
let current_error = abs(i(vsupply) - current_end) / abs(current_end)
meas tran vbp_settled when vbp_error=5m fall=last
meas tran current_settled when current_error=0.02 fall=last
let settle_us = (vbp_settled > current_settled ? vbp_settled : current_settled) * 1e6
let vbp_drop_v = vdd_end - vbp_end
let supply_ua = -current_end * 1e6
print settle_us vbp_drop_v supply_ua
rusage time
.endc
.end
