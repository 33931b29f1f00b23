* inp_step: input stage into the first chain stage, zero crossing of the differential current, schematics
.include ../build/xschem/ec_bias.spice
.include ../build/xschem/ec_input.spice
.include ../build/xschem/ec_trim.spice
.include ../build/xschem/ec_limamp_first.spice
.param max_step=20p
.csparam max_step={max_step}

* SUPPLY AND BIAS
vsupply vdd 0 {vdd}
ibias vdd ibias 10u
xbias vdd 0 ibias vbn vbp ec_bias

* INPUT STAGE AND ITS RECEIVER
* The zero-volt sources read the currents into the first chain stage, whose own
* outputs go to fixed nodes at the level of the next stage's input.
vreference ref_source 0 0.55
rref ref_source ref 50
rinp inp_source inp 50
xdut vdd 0 inp ref vbn vbp stage_p stage_n trim_p trim_n ec_input
* The trim DAC at mid-code with its route, as in the whole circuit
xtrim vdd 0 vbn vbp vdd 0 0 0 0 0 0 0 0 trim_p trim_n ec_trim
xwire_trim_p trim_p 0 cparasitic c=2f
xwire_trim_n trim_n 0 cparasitic c=2f
vsense_p stage_p receive_p 0
vsense_n stage_n receive_n 0
xreceiver vdd 0 vbn vbp receive_p receive_n next_p next_n ec_limamp_first
vnext_p next_p 0 0.7
vnext_n next_n 0 0.7

* STEP
* One transient a crossing from the operating point, with a 3 ns pre-roll as in dly.
vinp inp_source 0 pwl(0 0.45 3n 0.45 3.1n 0.56 25n 0.56)

.option method=gear reltol=1e-4
.control
set wr_singlescale
set wr_vecnames
save v(inp) v(ref) v(vdd) i(vsense_p) i(vsense_n) v(stage_p) v(stage_n) v(vbn) v(vbp)
foreach level 0.15 0.55 0.95
  alter vreference dc = $level
  foreach size 0.003 0.01 0.1
    foreach direction 1 -1
      let rest = $level - $direction * 0.1
      let final = $level + $direction * $size
      alter @vinp[pwl] = [ 0 $&rest 3n $&rest 3.1n $&final 25n $&final ]
      tran 10p 25n 0 $&max_step
      let inp = v(inp)
      let ref = v(ref)
      let difference = i(vsense_p) - i(vsense_n)
      let vdd = v(vdd)
      let stage_p = v(stage_p)
      let stage_n = v(stage_n)
      let vbn = v(vbn)
      let vbp = v(vbp)
      wrdata step_{$level}_{$size}_{$direction} inp ref difference vdd stage_p stage_n vbn vbp
      destroy all
    end
  end
end
rusage time
.endc
.end
