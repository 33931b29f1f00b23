* func: decisions of the whole comparator at three references, then one sequencer test
.include ../spice/echo_comp.spice
.param vref=0.55
.param sequence=0 win_lo=1 win_hi=1022
* The loop's edges are counted, not timed, and the count at tt on the extracted core was 45 at
* 20 ps and at 100 ps, which runs four times faster.
.param max_step=100p
.csparam max_step={max_step}

* SUPPLY, BIAS AND TESTER
vsupply vdd 0 {vdd}
ibias vdd ibias 10u
vreference ref_source 0 {vref}
rref ref_source ref 50
vrelease release 0 pwl(0 1 20n 1 20.1n {1-sequence})
sinp inp_source inp release 0 tester
.model tester sw vt=0.5 vh=0.1 ron=50 roff=1e9
xdut vdd 0 inp ref ibias test_en out vdd 0 0 0 0 0 0 0 0 echo_comp
cload out 0 50f

* STEPS
vinp inp_source 0 pwl(
+ 0n {vref-0.1} 200n {vref-0.1} 200.1n {vref+0.003} 260n {vref+0.003}
+ 260.1n {vref+0.1} 320n {vref+0.1} 320.1n {vref-0.003} 380n {vref-0.003}
+ 380.1n {vref-0.1} 440n {vref-0.1} 440.1n {vref+0.1} 500n {vref+0.1}
+ 500.1n {vref-0.1} 560n {vref-0.1} )

* SEQUENCER
* With sequence=1 the tester releases inp and raises start at 20 ns, and sequencer a of
* the wrapper drives test_en from a 40 MHz clock over a 16-clock window. Otherwise reset
* holds test_en low. The wrapper makes the windows just above and below win_lo..win_hi.
vclock clk 0 pulse(0 {vdd} 10n 0.5n 0.5n 12n 25n)
vreset reset_n 0 pwl(0 0 5n 0 5.5n {vdd*sequence})
vstart start 0 pwl(0 0 20n 0 20.5n {vdd*sequence})
vlength window_length 0 0

.subckt window_pins b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 value=0
v9 b9 0 {vdd*(floor(value/512) - 2*floor(value/1024))}
v8 b8 0 {vdd*(floor(value/256) - 2*floor(value/512))}
v7 b7 0 {vdd*(floor(value/128) - 2*floor(value/256))}
v6 b6 0 {vdd*(floor(value/64) - 2*floor(value/128))}
v5 b5 0 {vdd*(floor(value/32) - 2*floor(value/64))}
v4 b4 0 {vdd*(floor(value/16) - 2*floor(value/32))}
v3 b3 0 {vdd*(floor(value/8) - 2*floor(value/16))}
v2 b2 0 {vdd*(floor(value/4) - 2*floor(value/8))}
v1 b1 0 {vdd*(floor(value/2) - 2*floor(value/4))}
v0 b0 0 {vdd*(floor(value/1) - 2*floor(value/2))}
.ends
xlow lo9 lo8 lo7 lo6 lo5 lo4 lo3 lo2 lo1 lo0 window_pins value={win_lo}
xhigh hi9 hi8 hi7 hi6 hi5 hi4 hi3 hi2 hi1 hi0 window_pins value={win_hi}

* The bridges default to 1 ns edges, so every delay and edge is given here.
abridge [clk reset_n start out window_length window_length
+ lo9 lo8 lo7 lo6 lo5 lo4 lo3 lo2 lo1 lo0
+ hi9 hi8 hi7 hi6 hi5 hi4 hi3 hi2 hi1 hi0]
+ [d_clk d_reset_n d_start d_osc d_len1 d_len0
+ d_lo9 d_lo8 d_lo7 d_lo6 d_lo5 d_lo4 d_lo3 d_lo2 d_lo1 d_lo0
+ d_hi9 d_hi8 d_hi7 d_hi6 d_hi5 d_hi4 d_hi3 d_hi2 d_hi1 d_hi0] to_digital
.model to_digital adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
aseq [d_clk d_reset_n d_start d_osc d_len1 d_len0
+ d_lo9 d_lo8 d_lo7 d_lo6 d_lo5 d_lo4 d_lo3 d_lo2 d_lo1 d_lo0
+ d_hi9 d_hi8 d_hi7 d_hi6 d_hi5 d_hi4 d_hi3 d_hi2 d_hi1 d_hi0]
+ [d_test_en d_done_a d_pass_a d_fail_a d_test_en_b d_done_b d_pass_b d_fail_b
+ d_test_en_c d_done_c d_pass_c d_fail_c] sequencers
.model sequencers d_cosim simulation="$ROOT/build/cosim/ec_seq_cosim.so" delay=10p
adrive [d_test_en d_done_a d_pass_a d_fail_a d_done_b d_pass_b d_fail_b d_done_c d_pass_c d_fail_c]
+ [test_en done_a pass_a fail_a done_b pass_b fail_b done_c pass_c fail_c] to_analog
.model to_analog dac_bridge(out_low=0 out_high={vdd} out_undef=0 t_rise=0.1n t_fall=0.1n)

.option method=gear reltol=1e-4
.control
set wr_singlescale
set wr_vecnames
save v(inp) v(ref) v(out) v(vdd) v(clk) v(test_en) v(done_a) v(pass_a) v(fail_a)
+ v(done_b) v(pass_b) v(fail_b) v(done_c) v(pass_c) v(fail_c)
foreach level 0.15 0.55 0.95
  alterparam vref=$level
  reset
  tran 0.1n 560n 0 0.5n
  let inp = v(inp)
  let ref = v(ref)
  let out = v(out)
  let vdd = v(vdd)
  wrdata func_$level inp ref out vdd
  destroy all
end

* SEQUENCER RUNS
* The first run finds the count with a wide window. The second puts sequencer a's window
* one edge either side of it, so a must pass and the windows above and below must fail.
alterparam vref=0.55
alterparam sequence=1
set lower = 1
set upper = 1022
foreach run wide around
  alterparam win_lo=$lower
  alterparam win_hi=$upper
  reset
  tran 0.1n 740n 0 $&max_step
  let half = @vsupply[dc] / 2
  meas tran enable_rise when v(test_en)=$&half rise=1
  meas tran window_open when v(clk)=$&half rise=8 from=$&enable_rise
  meas tran window_close when v(clk)=$&half rise=24 from=$&enable_rise
  let level = v(out) gt half
  let last = length(level) - 1
  let previous = last - 1
  let rising = (level[1,$&last] gt level[0,$&previous]) * (time[1,$&last] gt window_open) * (time[1,$&last] lt window_close)
  let edges = floor(mean(rising) * length(rising) + 0.5)
  print edges
  let clk = v(clk)
  let test_en = v(test_en)
  let out = v(out)
  let vdd = v(vdd)
  let done_a = v(done_a)
  let pass_a = v(pass_a)
  let fail_a = v(fail_a)
  let done_b = v(done_b)
  let pass_b = v(pass_b)
  let fail_b = v(fail_b)
  let done_c = v(done_c)
  let pass_c = v(pass_c)
  let fail_c = v(fail_c)
  let win_lo = 0 * time + $lower
  let win_hi = 0 * time + $upper
  wrdata sequencer_$run clk test_en out vdd done_a pass_a fail_a done_b pass_b fail_b done_c pass_c fail_c win_lo win_hi
  let below = edges - 1
  let above = edges + 1
  if below lt 1
    let below = 1
  end
  if above gt 1022
    let above = 1022
  end
  set lower = $&below
  set upper = $&above
  destroy all
end
rusage time
.endc
.end
