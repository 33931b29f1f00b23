* tstart: test enable to the third edge of the test-mode oscillation
.include ../spice/echo_comp.spice
.param vref=0.55

* SUPPLY, BIAS AND TESTER
* The tester holds inp 100 mV low and releases it as test_en rises.
vsupply vdd 0 {vdd}
ibias vdd ibias 10u
vtest test_en 0 pwl(0 0 200n 0 200.1n {vdd})
vrelease release 0 pwl(0 1 200n 1 200.1n 0)
vreference ref_source 0 {vref}
rref ref_source ref 50
vinp inp_source 0 {vref-0.1}
sinp inp_source inp release 0 tester
.model tester sw vt=0.5 vh=0.1 ron=50 roff=1e9
xdut vdd 0 inp ref ibias test_en out vdd 0 0 0 0 0 0 0 0 echo_comp
cload out 0 50f

.option method=gear reltol=1e-4
.control
save v(out) v(inp)
tran 0.1n 800n 0 0.5n
let half = @vsupply[dc] / 2
meas tran third_edge when v(out)=$&half cross=3 from=200n
let start_ns = (third_edge - 200n) * 1e9
print start_ns
rusage time
.endc
.end
