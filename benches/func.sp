* func: decisions of the whole comparator at three references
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

* STEPS
vinp inp_source 0 pwl(
+ 0n {vref-0.1} 200n {vref-0.1} 200.1n {vref+0.003} 260n {vref+0.003}
+ 260.1n {vref+0.1} 320n {vref+0.1} 320.1n {vref-0.003} 380n {vref-0.003}
+ 380.1n {vref-0.1} 440n {vref-0.1} 440.1n {vref+0.1} 500n {vref+0.1}
+ 500.1n {vref-0.1} 560n {vref-0.1} )

.option method=gear reltol=1e-4
.control
set wr_singlescale
set wr_vecnames
save v(inp) v(ref) v(out) v(vdd)
foreach level 0.15 0.55 0.95
  alterparam vref=$level
  reset
  tran 0.1n 560n 0 0.5n
  let inp = v(inp)
  let ref = v(ref)
  let out = v(out)
  let vdd = v(vdd)
  wrdata func_$level inp ref out vdd
  destroy all
end
rusage time
.endc
.end
