* rest: delay at 10 mV overdrive against the input's rest level before the crossing, whole circuit
.include ../spice/echo_comp.spice
.param max_step=20p
.csparam max_step={max_step}

* SUPPLY, BIAS AND TESTER
vsupply vdd 0 {vdd}
ibias vdd ibias 10u
vtest test_en 0 0
vreference ref_source 0 0.55
rref ref_source ref 50
rinp inp_source inp 50
xdut vdd 0 inp ref ibias test_en out vdd 0 0 0 0 0 0 0 0 echo_comp
cload out 0 50f

* STEP
* The input rests the given distance on the far side of ref for the 3 ns pre-roll, then steps
* to 10 mV over it in 0.1 ns, as in dly.
vinp inp_source 0 pwl(0 0.45 3n 0.45 3.1n 0.56 13n 0.56)

.option method=gear reltol=1e-4
.control
set wr_singlescale
set wr_vecnames
save v(inp) v(ref) v(out) v(vdd)
foreach distance 0.005 0.01 0.02 0.05 0.1 0.2 0.4
  foreach direction 1 -1
    let rest = 0.55 - $direction * $distance
    let final = 0.55 + $direction * 0.01
    alter @vinp[pwl] = [ 0 $&rest 3n $&rest 3.1n $&final 13n $&final ]
    tran 10p 13n 0 $&max_step
    let inp = v(inp)
    let ref = v(ref)
    let out = v(out)
    let vdd = v(vdd)
    wrdata rest_{$distance}_{$direction} inp ref out vdd
    destroy all
  end
end
rusage time
.endc
.end
