* tloop: test-mode half-period against the normal-mode 10 mV delays at 0.55 V
.include ../spice/echo_comp.spice
.param vref=0.55
.param max_step=20p
.param enable=260n
.csparam max_step={max_step}
.csparam enable={enable}

* SUPPLY, BIAS AND TESTER
* Normal-mode 10 mV steps first, then the tester releases inp and raises test_en at 260 ns.
vsupply vdd 0 {vdd}
ibias vdd ibias 10u
vtest test_en 0 pwl(0 0 {enable} 0 {enable+0.1n} {vdd})
vrelease release 0 pwl(0 1 {enable} 1 {enable+0.1n} 0)
vreference ref_source 0 {vref}
rref ref_source ref 50
vinp inp_source 0 pwl(0 {vref-0.1} 20n {vref-0.1} 20.1n {vref+0.01} 80n {vref+0.01}
+ 80.1n {vref+0.1} 140n {vref+0.1} 140.1n {vref-0.01} 200n {vref-0.01} 200.1n {vref-0.1})
sinp inp_source inp release 0 tester
.model tester sw vt=0.5 vh=0.1 ron=50 roff=1e9
xdut vdd 0 inp ref ibias test_en out vdd 0 0 0 0 0 0 0 0 echo_comp
cload out 0 50f

* GATE RESISTANCE
* A second loop cell with test_en high, fed 0.5 uA so that both gates sit near 0.55 V.
vprobe_en probe_en 0 {vdd}
vprobe_ref probe_ref 0 0.55
vprobe_inp probe_inp 0 0.55
iprobe_drive 0 probe_outb 0.5u
xprobe vdd 0 probe_en probe_inp probe_ref probe_outb ec_tloop

.option method=gear reltol=1e-4
.control
op
let r_gate_outb = (v(probe_outb) - v(xprobe.drive)) / 0.5u
let r_gate_inp = (v(xprobe.x) - v(probe_inp)) / i(vprobe_inp)
print r_gate_outb r_gate_inp

save v(inp) v(out) v(ref)
let half = @vsupply[dc] / 2
let reference = @vreference[dc]
set half = $&half
set reference = $&reference

* NORMAL MODE
* The transient pauses just before test_en rises and resumes once the window is known.
let pause = $&enable - 5n
stop when time gt $&pause
tran 0.1n 2u 0 $&max_step
meas tran input_rise when v(inp)=$reference rise=1 from=10n
meas tran output_rise when v(out)=$half rise=1 from=10n
meas tran input_fall when v(inp)=$reference fall=1 from=130n
meas tran output_fall when v(out)=$half fall=1 from=130n
let delay_rise_ns = (output_rise - input_rise) * 1e9
let delay_fall_ns = (output_fall - input_fall) * 1e9

* WINDOW
* The 13th rising edge after test_en comes about 26 half-periods later, so the window holds 30
* half-periods of 1.5 times the slower delay, above the ratios of 1.23 to 1.29 met so far.
let slower_ns = delay_rise_ns
let other_ns = delay_fall_ns
if other_ns gt slower_ns
  let slower_ns = other_ns
end
if delay_rise_ns le 0 or other_ns le 0
  echo Error: no positive normal-mode delay to size the window
  let slower_ns = 0
end
let window_ns = 30 * 1.5 * slower_ns
let window_stop = $&enable + window_ns * 1n

* TEST MODE
delete all
stop when time gt $&window_stop
resume
meas tran edge_first when v(out)=$half rise=3 from=$&enable
meas tran edge_last when v(out)=$half rise=13 from=$&enable
let half_period_ns = (edge_last - edge_first) / 20 * 1e9
let ratio = half_period_ns / ((delay_rise_ns + delay_fall_ns) / 2)
print delay_rise_ns delay_fall_ns window_ns half_period_ns ratio
rusage time
.endc
.end
