* icomp_decide: ec_icomp decision delay behind the last chain stage
.include ../build/xschem/ec_bias.spice
.include ../build/xschem/ec_limamp.spice
.include ../build/xschem/ec_outbuf.spice

* SUPPLY AND BIAS
vsupply vdd 0 {vdd}
ibias vdd ibias 10u
xbias vdd 0 ibias vbn vbp ec_bias

* DRIVER
* A gain stage held limited by the input stage's 100 mV pre-step, 25 uA +- 17.7 uA,
* then driven to the other side at 300 ns and back at 400 ns.
idrive_p 0 drive_p pwl(0 7.3u 300n 7.3u 300.1n 42.7u 400n 42.7u 400.1n 7.3u 500n 7.3u)
idrive_n 0 drive_n pwl(0 42.7u 300n 42.7u 300.1n 7.3u 400n 7.3u 400.1n 42.7u 500n 42.7u)
xdriver vdd 0 vbn vbp drive_p drive_n decide_p decide_n ec_limamp

* COMPARATOR AND ITS LOAD
* The zero-volt sources read the decision currents, whose crossing starts the delay.
vsense_p decide_p in_p 0
vsense_n decide_n in_n 0
xdut vdd 0 vbn vbp in_p in_n cmp ec_icomp
xbuffer vdd 0 cmp out outb ec_outbuf
cload out 0 50f

.option method=gear reltol=1e-4
.control
save i(vsense_p) i(vsense_n) v(cmp) v(vdd)
tran 0.02n 500n 0 0.02n
let difference = i(vsense_p) - i(vsense_n)
let half = v(vdd)[0] / 2
meas tran input_rise when difference=0 rise=1 td=300n
meas tran input_fall when difference=0 fall=1 td=400n
meas tran cmp_rise when v(cmp)=$&half rise=1 td=300n
meas tran cmp_fall when v(cmp)=$&half fall=1 td=400n
let rise_ns = (cmp_rise - input_rise) * 1e9
let fall_ns = (cmp_fall - input_fall) * 1e9
let decide_ns = max(rise_ns, fall_ns)
print rise_ns fall_ns decide_ns
rusage time
.endc
.end
