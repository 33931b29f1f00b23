* pwr: supply power with 10 MHz steps at 0.55 V
.include ../spice/echo_comp.spice
.param vref=0.55

* SUPPLY, BIAS AND TESTER
* The bench current is drawn from the supply, so the power counts it.
vsupply vdd 0 {vdd}
ibias vdd ibias 10u
vtest test_en 0 0
vreference ref_source 0 {vref}
rref ref_source ref 50
rinp inp_source inp 50
xdut vdd 0 inp ref ibias test_en out vdd 0 0 0 0 0 0 0 0 echo_comp
cload out 0 50f

* STEPS
vinp inp_source 0 pulse({vref-0.1} {vref+0.1} 200n 0.1n 0.1n 49.9n 100n)

.option method=gear reltol=1e-4
.control
save i(vsupply)
tran 0.1n 1200n 0 0.5n
meas tran supply_current avg i(vsupply) from=200n to=1200n
let power_mw = -supply_current * 1.2 * 1000
print power_mw
rusage time
.endc
.end
