* cal: trim calibration of the whole comparator by its sequencer, a test-mode window, then the trip found again
.include ../spice/echo_comp.spice
.param vref=0.55 cal_offset=5m
* The trim code is read at rest and the trip from a 4 mV ramp at 4 uV/ns, so the step needs only
* to follow the clock edges and the test loop's count.
.param max_step=1n
.csparam max_step={max_step}
.param ramp_start=6u
.csparam stop_time={ramp_start+2200n}

* SUPPLY, BIAS AND TESTER
* The tester holds inp at cal_offset from ref and lets go of it while test_en closes the test
* loop, which then drives inp itself.
vsupply vdd 0 {vdd}
ibias vdd ibias 10u
vreference ref_source 0 {vref}
rref ref_source ref 50
erelease release 0 vdd test_en 1
sinp inp_source inp release 0 tester
.model tester sw vt=0.5 vh=0.1 ron=50 roff=1e9
xdut vdd 0 inp ref ibias test_en out t8 t7 t6 t5 t4 t3 t2 t1 t0 echo_comp
cload out 0 50f

* HELD LEVEL AND TRIP RAMP
* The ramp starts 2 mV below the held level, goes 2 mV above it and comes back, so the trip is
* crossed once each way and the comparator's lag cancels in the mean of the two.
vinp inp_source 0 pwl(
+ 0 {vref+cal_offset} {ramp_start} {vref+cal_offset}
+ {ramp_start+10n} {vref+cal_offset-2m} {ramp_start+110n} {vref+cal_offset-2m}
+ {ramp_start+1110n} {vref+cal_offset+2m} {ramp_start+2110n} {vref+cal_offset-2m} )

* SEQUENCER
* Reset is released at 5.5 ns, cal_start rises at 100 ns and start at 4.5 us, after the
* calibration's 4.2 us. The test window is 16 clocks wide and passes any count from 1 to 1022.
vclock clk 0 pulse(0 {vdd} 10n 0.1n 0.1n 12.4n 25n)
vreset reset_n 0 pwl(0 0 5n 0 5.1n {vdd})
vcal cal_start 0 pwl(0 0 100n 0 100.1n {vdd})
vstart start 0 pwl(0 0 4.5u 0 4.5001u {vdd})
vhigh high 0 {vdd}
vlow low 0 0

* The bridges default to 1 ns edges, so every delay and edge is given here.
abridge [clk reset_n start cal_start out low low
+ low low low low low low low low low high
+ high high high high high high high high high low]
+ [d_clk d_reset_n d_start d_cal_start d_osc d_len1 d_len0
+ d_lo9 d_lo8 d_lo7 d_lo6 d_lo5 d_lo4 d_lo3 d_lo2 d_lo1 d_lo0
+ d_hi9 d_hi8 d_hi7 d_hi6 d_hi5 d_hi4 d_hi3 d_hi2 d_hi1 d_hi0] to_digital
.model to_digital adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
aseq [d_clk d_reset_n d_start d_cal_start d_osc d_len1 d_len0
+ d_lo9 d_lo8 d_lo7 d_lo6 d_lo5 d_lo4 d_lo3 d_lo2 d_lo1 d_lo0
+ d_hi9 d_hi8 d_hi7 d_hi6 d_hi5 d_hi4 d_hi3 d_hi2 d_hi1 d_hi0]
+ [d_test_en d_done d_pass d_fail d_cal_done d_t8 d_t7 d_t6 d_t5 d_t4 d_t3 d_t2 d_t1 d_t0] sequencer
.model sequencer d_cosim simulation="$ROOT/build/cosim/ec_seq_cal_cosim.so" delay=10p
adrive [d_test_en d_done d_pass d_fail d_cal_done d_t8 d_t7 d_t6 d_t5 d_t4 d_t3 d_t2 d_t1 d_t0]
+ [test_en done pass fail cal_done t8 t7 t6 t5 t4 t3 t2 t1 t0] to_analog
.model to_analog dac_bridge(out_low=0 out_high={vdd} out_undef=0 t_rise=0.1n t_fall=0.1n)

.option method=gear reltol=1e-4
.control
set wr_singlescale
set wr_vecnames
save v(inp) v(ref) v(out) v(vdd) v(cal_start) v(cal_done) v(start) v(test_en) v(done) v(pass)
+ v(t8) v(t7) v(t6) v(t5) v(t4) v(t3) v(t2) v(t1) v(t0)
tran 0.1n $&stop_time 0 $&max_step
let inp = v(inp)
let ref = v(ref)
let out = v(out)
let vdd = v(vdd)
let cal_start = v(cal_start)
let cal_done = v(cal_done)
let test_en = v(test_en)
let done = v(done)
let pass = v(pass)
let t8 = v(t8)
let t7 = v(t7)
let t6 = v(t6)
let t5 = v(t5)
let t4 = v(t4)
let t3 = v(t3)
let t2 = v(t2)
let t1 = v(t1)
let t0 = v(t0)
wrdata cal_run inp ref out vdd cal_start cal_done test_en done pass t8 t7 t6 t5 t4 t3 t2 t1 t0
rusage time
.endc
.end
