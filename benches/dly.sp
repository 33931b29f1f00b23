* dly: delay against overdrive, reference and crossing direction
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
* Every crossing is a transient of its own from the operating point. The input rests 100 mV on the
* far side of the reference for a 3 ns pre-roll, in which the measurement script checks that nothing
* moves, then steps to the overdrive in 0.1 ns. The run stops 10 ns after the step, which holds the
* slowest decision (under 5 ns) and the 5 ns after the crossing over which the script reads the overdrive.
vinp inp_source 0 pwl(0 0.45 3n 0.45 3.1n 0.56 13n 0.56)

.option method=gear reltol=1e-4
.control
set wr_singlescale
set wr_vecnames
save v(inp) v(ref) v(out) v(vdd) v(xdut.cmp) v(xdut.decide_p) v(xdut.decide_n) v(xdut.stage_p) v(xdut.stage_n) v(xdut.vbn) v(xdut.vbp)
foreach level 0.15 0.25 0.35 0.45 0.55 0.65 0.75 0.85 0.95
  alter vreference dc = $level
  foreach size 0.003 0.005 0.01 0.03 0.1
    foreach direction 1 -1
      let rest = $level - $direction * 0.1
      let final = $level + $direction * $size
      alter @vinp[pwl] = [ 0 $&rest 3n $&rest 3.1n $&final 13n $&final ]
      tran 10p 13n 0 $&max_step
      let inp = v(inp)
      let ref = v(ref)
      let out = v(out)
      let vdd = v(vdd)
      let cmp = v(xdut.cmp)
      let decide = v(xdut.decide_p) - v(xdut.decide_n)
      let stage = v(xdut.stage_p) - v(xdut.stage_n)
      let vbn = v(xdut.vbn)
      let vbp = v(xdut.vbp)
      wrdata dly_{$level}_{$size}_{$direction} inp ref out vdd cmp decide stage vbn vbp
      destroy all
    end
  end
end
rusage time
.endc
.end
