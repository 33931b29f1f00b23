* probe: zero crossing of each node along the signal, 3 against 100 mV, whole circuit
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
* The crossings of dly at the ends and the middle of the reference range. The link nets keep
* their names in the extracted chain, so the same probes serve both views.
vinp inp_source 0 pwl(0 0.45 3n 0.45 3.1n 0.56 13n 0.56)

.option method=gear reltol=1e-4
.control
set wr_singlescale
set wr_vecnames
save v(inp) v(ref) v(out) v(vdd) v(xdut.stage_p) v(xdut.stage_n)
+ v(xdut.xchain.link1_p) v(xdut.xchain.link1_n) v(xdut.xchain.link2_p) v(xdut.xchain.link2_n)
+ v(xdut.xchain.link3_p) v(xdut.xchain.link3_n) v(xdut.xchain.link4_p) v(xdut.xchain.link4_n)
+ v(xdut.xchain.link5_p) v(xdut.xchain.link5_n) v(xdut.decide_p) v(xdut.decide_n)
foreach level 0.15 0.55 0.95
  alter vreference dc = $level
  foreach size 0.003 0.1
    foreach direction 1 -1
      let rest = $level - $direction * 0.1
      let final = $level + $direction * $size
      alter @vinp[pwl] = [ 0 $&rest 3n $&rest 3.1n $&final 13n $&final ]
      tran 10p 13n 0 $&max_step
      let inp = v(inp)
      let ref = v(ref)
      let out = v(out)
      let vdd = v(vdd)
      let receiver = v(xdut.stage_p) - v(xdut.stage_n)
      let link1 = v(xdut.xchain.link1_p) - v(xdut.xchain.link1_n)
      let link2 = v(xdut.xchain.link2_p) - v(xdut.xchain.link2_n)
      let link3 = v(xdut.xchain.link3_p) - v(xdut.xchain.link3_n)
      let link4 = v(xdut.xchain.link4_p) - v(xdut.xchain.link4_n)
      let link5 = v(xdut.xchain.link5_p) - v(xdut.xchain.link5_n)
      let decide = v(xdut.decide_p) - v(xdut.decide_n)
      wrdata probe_{$level}_{$size}_{$direction} inp ref out vdd receiver link1 link2 link3 link4 link5 decide
      destroy all
    end
  end
end
rusage time
.endc
.end
