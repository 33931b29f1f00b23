* model_whole: whole circuit at 10 mV overdrive from the 100 mV pre-step, against the model
.include header.spice
.include cells.spice
.include ec_chain.spice
.include echo_comp.spice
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
* The steps of dly at 10 mV: a transient of its own from the operating point, 100 mV on
* the far side for a 3 ns pre-roll, then the overdrive in 0.1 ns.
vinp inp_source 0 pwl(0 0.45 3n 0.45 3.1n 0.56 12n 0.56)

.option method=gear reltol=1e-4
.control
set wr_singlescale
set wr_vecnames
foreach level 0.15 0.35 0.55 0.75 0.95
  alter vreference dc = $level
  foreach direction 1 -1
    let rest = $level - $direction * 0.1
    let final = $level + $direction * 0.01
    alter @vinp[pwl] = [ 0 $&rest 3n $&rest 3.1n $&final 12n $&final ]
    save v(inp) v(ref) v(out) v(vdd)
    tran 10p 12n 0 $&max_step
    let inp = v(inp)
    let ref = v(ref)
    let out = v(out)
    let vdd = v(vdd)
    wrdata whole_{$level}_{$direction} inp ref out vdd
    destroy all
  end
end
rusage time
.endc
.end
