* model_input: input stage into the first chain stage, transfer against reference and step recovery
.include header.spice
.include cells.spice
.param max_step=20p
.csparam max_step={max_step}

* SUPPLY AND BIAS
vsupply vdd 0 {vdd}
ibias vdd ibias 10u
xbias vdd 0 ibias vbn vbp ec_bias

* INPUT STAGE AND ITS RECEIVER
* The zero-volt sources read the currents into the first chain stage, whose own outputs go
* to fixed nodes at the level of the next stage's input.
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
vinp inp_source 0 pwl(0 0.45 3n 0.45 3.1n 0.56 25n 0.56)

.option method=gear reltol=1e-4
.control
set wr_singlescale
set wr_vecnames
foreach level 0.15 0.25 0.35 0.45 0.55 0.65 0.75 0.85 0.95

* TRANSFER
  alter vreference dc = $level
  let low = $level - 0.15
  let high = $level + 0.15
  save i(vsense_p) i(vsense_n) v(inp) v(ref)
  dc vinp $&low $&high 0.5m
  let difference = i(vsense_p) - i(vsense_n)
  let input = v(inp) - v(ref)
  wrdata transfer_{$level} input difference
  destroy all

* STEPS
* One transient a crossing from the operating point, 100 mV on the far side, as in dly.
  foreach size 0.003 0.01 0.1
    foreach direction 1 -1
      let rest = $level - $direction * 0.1
      let final = $level + $direction * $size
      alter @vinp[pwl] = [ 0 $&rest 3n $&rest 3.1n $&final 14n $&final ]
      save v(inp) v(ref) i(vsense_p) i(vsense_n)
      tran 10p 14n 0 $&max_step
      let inp = v(inp)
      let ref = v(ref)
      let difference = i(vsense_p) - i(vsense_n)
      wrdata step_{$level}_{$size}_{$direction} inp ref difference
      destroy all
    end
  end
end
rusage time
.endc
.end
