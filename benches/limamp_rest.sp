* limamp_rest: chain stages at rest under the largest steady input, limiter current, stage schematics
.include ../build/xschem/ec_bias.spice
.include ../build/xschem/ec_limamp_first.spice
.include ../build/xschem/ec_limamp_early.spice
.include ../build/xschem/ec_limamp.spice
.include ../build/xschem/ec_icomp.spice

* SUPPLY AND BIAS
vsupply vdd 0 {vdd}
ibias vdd ibias 10u
xbias vdd 0 ibias vbn vbp ec_bias

* FIRST STAGE
* Held by the input stage's pre-step, 25 uA +- 17.7 uA, and followed by the rest of the chain, so
* that the limited second stage hands its current to the third stage's receiver. The zero-volt
* sources are ammeters.
ifirst_p 0 first_p 42.7u
ifirst_n 0 first_n 7.3u
xfirst vdd 0 vbn vbp first_p first_n gain_p gain_n ec_limamp_first
xgain vdd 0 vbn vbp gain_p gain_n next_p next_n ec_limamp_early
vnext_p next_p third_p 0
vnext_n next_n third_n 0
xthird vdd 0 vbn vbp third_p third_n link3_p link3_n ec_limamp_early
xfourth vdd 0 vbn vbp link3_p link3_n link4_p link4_n ec_limamp
xfifth vdd 0 vbn vbp link4_p link4_n link5_p link5_n ec_limamp
xsixth vdd 0 vbn vbp link5_p link5_n decide_p decide_n ec_limamp
xcompare vdd 0 vbn vbp decide_p decide_n cmp ec_icomp

* GAIN STAGE ALONE
* Driven by the same pre-step, beyond the 15 uA that a stage in the chain can see, and loaded by
* a gain stage's receiver in front of the comparator, as the fifth stage is.
ilone_p 0 lone_p 42.7u
ilone_n 0 lone_n 7.3u
xlone vdd 0 vbn vbp lone_p lone_n lone_out_p lone_out_n ec_limamp
vlone_p lone_out_p lone_next_p 0
vlone_n lone_out_n lone_next_n 0
xlone_next vdd 0 vbn vbp lone_next_p lone_next_n lone_decide_p lone_decide_n ec_limamp
xlone_compare vdd 0 vbn vbp lone_decide_p lone_decide_n lone_cmp ec_icomp

.option method=gear reltol=1e-4
.control
save v(first_p) v(first_n) v(lone_p) v(lone_n) i(vnext_p) i(vnext_n) i(vlone_p) i(vlone_n)
+ v(next_p) v(next_n) v(lone_out_p) v(lone_out_n)
+ @n.xfirst.xmlimp1.nsg13_lv_nmos[ids] @n.xfirst.xmlimn1.nsg13_lv_nmos[ids]
+ @n.xlone.xmlimp1.nsg13_lv_nmos[ids] @n.xlone.xmlimn1.nsg13_lv_nmos[ids]
tran 1n 500n
let first_difference = v(first_p) - v(first_n)
let lone_difference = v(lone_p) - v(lone_n)
let first_stack = abs(@n.xfirst.xmlimp1.nsg13_lv_nmos[ids]) + abs(@n.xfirst.xmlimn1.nsg13_lv_nmos[ids])
let lone_stack = abs(@n.xlone.xmlimp1.nsg13_lv_nmos[ids]) + abs(@n.xlone.xmlimn1.nsg13_lv_nmos[ids])
meas tran first_excursion find first_difference at=500n
meas tran lone_excursion find lone_difference at=500n
meas tran first_stack_rest find first_stack at=500n
meas tran lone_stack_rest find lone_stack at=500n
let first_excursion_mv = first_excursion * 1000
let gain_excursion_mv = lone_excursion * 1000
let first_stack_na = first_stack_rest * 1e9
let gain_stack_na = lone_stack_rest * 1e9

* COMMON MODE AGAINST LIMIT
* Each limited stage's output pair carries the next receiver's common mode plus and minus the
* limit, so their sum over their difference must stay above 1.25 to keep both receivers on.
meas tran early_high find i(vnext_p) at=500n
meas tran early_low find i(vnext_n) at=500n
meas tran gain_high find i(vlone_p) at=500n
meas tran gain_low find i(vlone_n) at=500n
meas tran early_receiver_p find v(next_p) at=500n
meas tran early_receiver_n find v(next_n) at=500n
meas tran gain_receiver_p find v(lone_out_p) at=500n
meas tran gain_receiver_n find v(lone_out_n) at=500n
let early_limit_ua = abs(early_high - early_low) * 0.5e6
let gain_limit_ua = abs(gain_high - gain_low) * 0.5e6
let early_ratio = abs(early_high + early_low) / abs(early_high - early_low)
let gain_ratio = abs(gain_high + gain_low) / abs(gain_high - gain_low)
print first_excursion_mv gain_excursion_mv first_stack_na gain_stack_na
print early_limit_ua gain_limit_ua early_ratio gain_ratio
rusage time
.endc
.end
