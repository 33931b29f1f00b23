* inp_step: input stage into one chain stage, zero crossing of the differential current
.include ../build/xschem/ec_bias.spice
.include ../build/xschem/ec_input.spice
.include ../build/xschem/ec_limamp_first.spice
.param vref=0.55

* SUPPLY AND BIAS
vsupply vdd 0 {vdd}
ibias vdd ibias 10u
xbias vdd 0 ibias vbn vbp ec_bias

* INPUT STAGE AND ITS RECEIVER
* The zero-volt sources read the currents into the first chain stage, whose own
* outputs go to fixed nodes at the level of the next stage's input.
vreference ref_source 0 {vref}
rref ref_source ref 50
rinp inp_source inp 50
xdut vdd 0 inp ref vbn vbp stage_p stage_n ec_input
vsense_p stage_p receive_p 0
vsense_n stage_n receive_n 0
xreceiver vdd 0 vbn vbp receive_p receive_n next_p next_n ec_limamp_first
vnext_p next_p 0 0.7
vnext_n next_n 0 0.7

* STEPS
vinp inp_source 0 pwl(
+ 0n {vref-0.1} 200n {vref-0.1} 200.1n {vref+0.003} 260n {vref+0.003}
+ 260.1n {vref+0.1} 320n {vref+0.1} 320.1n {vref-0.003} 380n {vref-0.003}
+ 380.1n {vref-0.1} 440n {vref-0.1} 440.1n {vref+0.01} 500n {vref+0.01}
+ 500.1n {vref+0.1} 560n {vref+0.1} 560.1n {vref-0.01} 620n {vref-0.01}
+ 620.1n {vref-0.1} 680n {vref-0.1} 680.1n {vref+0.1} 740n {vref+0.1}
+ 740.1n {vref+0.1} 800n {vref+0.1} 800.1n {vref-0.1} 860n {vref-0.1}
+ 860.1n {vref-0.1} 920n {vref-0.1} )

.option method=gear reltol=1e-4
.control
set wr_singlescale
set wr_vecnames
save v(inp) v(ref) v(vdd) i(vsense_p) i(vsense_n)
foreach level 0.15 0.55 0.95
  alterparam vref=$level
  reset
  tran 0.02n 920n 0 0.1n
  let inp = v(inp)
  let ref = v(ref)
  let difference = i(vsense_p) - i(vsense_n)
  let vdd = v(vdd)
  wrdata step_$level inp ref difference vdd
  destroy all
end
rusage time
.endc
.end
