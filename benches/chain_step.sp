* chain_step: ec_chain delay from the input stage's current steps to its output crossing
.include ../build/xschem/ec_bias.spice
.include ../build/xschem/ec_icomp.spice
.include ../build/xschem/ec_outbuf.spice

* SUPPLY AND BIAS
vsupply vdd 0 {vdd}
ibias vdd ibias 10u
xbias vdd 0 ibias vbn vbp ec_bias

* CHAIN AND ITS LOAD
* The zero-volt sources read the chain's output currents into the current comparator.
xdut vdd 0 vbn vbp in_p in_n out_p out_n ec_chain
vsense_p out_p decide_p 0
vsense_n out_n decide_n 0
xcompare vdd 0 vbn vbp decide_p decide_n cmp ec_icomp
xbuffer vdd 0 cmp out outb ec_outbuf
cload out 0 50f

* INPUT STEPS
* The input stage's outputs carry 25 uA each at balance. A 100 mV input moves 17.7 uA from one
* side to the other, a 3 mV input 0.9 uA. Every step starts from 100 mV on the other side:
* 3 mV rising at 300 ns and falling at 500 ns, 100 mV rising at 700 ns and falling at 800 ns.
iin_p 0 in_p pwl(0 7.3u 300n 7.3u 300.1n 25.9u 400n 25.9u 400.1n 42.7u 500n 42.7u 500.1n 24.1u
+ 600n 24.1u 600.1n 7.3u 700n 7.3u 700.1n 42.7u 800n 42.7u 800.1n 7.3u 900n 7.3u)
iin_n 0 in_n pwl(0 42.7u 300n 42.7u 300.1n 24.1u 400n 24.1u 400.1n 7.3u 500n 7.3u 500.1n 25.9u
+ 600n 25.9u 600.1n 42.7u 700n 42.7u 700.1n 7.3u 800n 7.3u 800.1n 42.7u 900n 42.7u)

.option method=gear reltol=1e-4
.control
save i(vsense_p) i(vsense_n)
tran 0.02n 900n 0 0.02n
let difference = i(vsense_p) - i(vsense_n)
meas tran cross_3mv_rise when difference=0 rise=1 td=300n
meas tran cross_3mv_fall when difference=0 fall=1 td=500n
meas tran cross_100mv_rise when difference=0 rise=1 td=700n
meas tran cross_100mv_fall when difference=0 fall=1 td=800n
let rise_3mv_ns = (cross_3mv_rise - 300.05n) * 1e9
let fall_3mv_ns = (cross_3mv_fall - 500.05n) * 1e9
let rise_100mv_ns = (cross_100mv_rise - 700.05n) * 1e9
let fall_100mv_ns = (cross_100mv_fall - 800.05n) * 1e9
let delay_3mv_ns = max(rise_3mv_ns, fall_3mv_ns)
let spread_ns = delay_3mv_ns - min(rise_100mv_ns, fall_100mv_ns)
print rise_3mv_ns fall_3mv_ns rise_100mv_ns fall_100mv_ns delay_3mv_ns spread_ns
rusage time
.endc
.end
