* dly: delay against overdrive, reference and crossing direction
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
* Every crossing starts 100 mV on the other side of the reference.
vinp inp_source 0 pwl(
+ 0n {vref-0.1} 200n {vref-0.1} 200.1n {vref+0.003} 260n {vref+0.003}
+ 260.1n {vref+0.1} 320n {vref+0.1} 320.1n {vref-0.003} 380n {vref-0.003}
+ 380.1n {vref-0.1} 440n {vref-0.1} 440.1n {vref+0.005} 500n {vref+0.005}
+ 500.1n {vref+0.1} 560n {vref+0.1} 560.1n {vref-0.005} 620n {vref-0.005}
+ 620.1n {vref-0.1} 680n {vref-0.1} 680.1n {vref+0.01} 740n {vref+0.01}
+ 740.1n {vref+0.1} 800n {vref+0.1} 800.1n {vref-0.01} 860n {vref-0.01}
+ 860.1n {vref-0.1} 920n {vref-0.1} 920.1n {vref+0.03} 980n {vref+0.03}
+ 980.1n {vref+0.1} 1040n {vref+0.1} 1040.1n {vref-0.03} 1100n {vref-0.03}
+ 1100.1n {vref-0.1} 1160n {vref-0.1} 1160.1n {vref+0.1} 1220n {vref+0.1}
+ 1220.1n {vref+0.1} 1280n {vref+0.1} 1280.1n {vref-0.1} 1340n {vref-0.1}
+ 1340.1n {vref-0.1} 1400n {vref-0.1} )

.option method=gear reltol=1e-4
.control
set wr_singlescale
set wr_vecnames
save v(inp) v(ref) v(out) v(vdd)
foreach level 0.15 0.25 0.35 0.45 0.55 0.65 0.75 0.85 0.95
  alterparam vref=$level
  reset
  tran 0.1n 1400n 0 0.5n
  let inp = v(inp)
  let ref = v(ref)
  let out = v(out)
  let vdd = v(vdd)
  wrdata dly_$level inp ref out vdd
  destroy all
end
rusage time
.endc
.end
