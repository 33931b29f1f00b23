* model_loop: test loop from outb to the input, behind ec_outbuf and loaded by the input stage
.include header.spice
.include cells.spice
.param vref=0.55
.param max_step=20p
.csparam max_step={max_step}

* SUPPLY AND BIAS
vsupply vdd 0 {vdd}
ibias vdd ibias 10u
xbias vdd 0 ibias vbn vbp ec_bias

* LOOP
* The buffer is driven as the comparator would drive it, and the loop closes onto the input
* stage with its receiver, while the tester holds ref and has released inp.
vtest test_en 0 {vdd}
vreference ref_source 0 {vref}
rref ref_source ref 50
vcmp cmp 0 pwl(0 0 5n 0 5.1n {vdd} 30n {vdd} 30.1n 0 55n 0)
xbuffer vdd 0 cmp out outb ec_outbuf
cload out 0 50f
xloop vdd 0 test_en inp ref outb ec_tloop
xinput vdd 0 inp ref vbn vbp stage_p stage_n trim_p trim_n ec_input
* The trim DAC at mid-code with its route, as in the whole circuit
xtrim vdd 0 vbn vbp vdd 0 0 0 0 0 0 0 0 trim_p trim_n ec_trim
xwire_trim_p trim_p 0 cparasitic c=2f
xwire_trim_n trim_n 0 cparasitic c=2f
xreceiver vdd 0 vbn vbp stage_p stage_n next_p next_n ec_limamp_first
vnext_p next_p 0 0.7
vnext_n next_n 0 0.7

.option method=gear reltol=1e-4
.control
set wr_singlescale
set wr_vecnames
save v(inp) v(ref) v(out) v(outb) v(vdd)
tran 10p 55n 0 $&max_step
let inp = v(inp)
let ref = v(ref)
let out = v(out)
let vdd = v(vdd)
wrdata loop inp ref out vdd
rusage time
.endc
.end
