* model_chain: ec_chain driven at its ports, read at its inputs, links and outputs, into ec_icomp and ec_outbuf
.include header.spice
.include cells.spice
.include ec_chain.spice
.param max_step=20p
.csparam max_step={max_step}

* SUPPLY AND BIAS
vsupply vdd 0 {vdd}
ibias vdd ibias 10u
xbias vdd 0 ibias vbn vbp ec_bias

* CHAIN AND ITS LOAD
* The 25 uA common mode comes in at both ports, and idrive moves its current from one port
* to the other, so the difference is twice its value. The zero-volt sources read the
* difference and the chain's output currents into the comparator.
iin_p 0 in_p 25u
iin_n 0 in_n 25u
idrive in_n feed pwl(0 -15u 3n -15u 3.1n 0.6u 14n 0.6u)
vfeed feed in_p 0
xdut vdd 0 vbn vbp in_p in_n out_p out_n ec_chain
vsense_p out_p decide_p 0
vsense_n out_n decide_n 0
xcompare vdd 0 vbn vbp decide_p decide_n cmp ec_icomp
xbuffer vdd 0 cmp out outb ec_outbuf
cload out 0 50f

* STEPS
* Each step starts from the 30 uA difference that the input stage gives under its 100 mV
* pre-step and ends at about what it gives at 3, 10 and 100 mV, in a transient of its own.
.option method=gear reltol=1e-4
.control
set wr_singlescale
set wr_vecnames
foreach size 0.6u 2u 15u
  foreach direction 1 -1
    let rest = -15u * $direction
    let final = $size * $direction
    alter @idrive[pwl] = [ 0 $&rest 3n $&rest 3.1n $&final 14n $&final ]
    save i(vfeed) v(in_p) v(in_n) v(xdut.link1_p) v(xdut.link1_n) v(xdut.link2_p) v(xdut.link2_n)
    + v(xdut.link3_p) v(xdut.link3_n) v(xdut.link4_p) v(xdut.link4_n) v(xdut.link5_p) v(xdut.link5_n)
    + i(vsense_p) i(vsense_n) v(cmp) v(out) v(vdd)
    tran 10p 14n 0 $&max_step
    let drive = 2 * i(vfeed)
    let receive = v(in_p) - v(in_n)
    let link1 = v(xdut.link1_p) - v(xdut.link1_n)
    let link2 = v(xdut.link2_p) - v(xdut.link2_n)
    let link3 = v(xdut.link3_p) - v(xdut.link3_n)
    let link4 = v(xdut.link4_p) - v(xdut.link4_n)
    let link5 = v(xdut.link5_p) - v(xdut.link5_n)
    let decide = i(vsense_p) - i(vsense_n)
    let cmp = v(cmp)
    let out = v(out)
    let vdd = v(vdd)
    wrdata chain_{$size}_{$direction} drive receive link1 link2 link3 link4 link5 decide cmp out vdd
    destroy all
  end
end
rusage time
.endc
.end
