* bias_start: bias and comparator coming up on a supply ramp, and from the dead state
.include ../spice/echo_comp.spice
.param vref=0.55

* SUPPLY, BIAS AND TESTER
* The supply ramps from zero in 1 us with the bench current already applied.
vsupply vdd 0 pwl(0 0 1u {vdd})
ibias vdd ibias 10u
vtest test_en 0 0
vreference ref_source 0 {vref}
rref ref_source ref 50
vinp inp_source 0 {vref-0.1}
rinp inp_source inp 50
xdut vdd 0 inp ref ibias test_en out vdd 0 0 0 0 0 0 0 0 echo_comp
cload out 0 50f

* DEAD START
* A second comparator on a settled supply starts with its self-biased loop held at zero
* current: vbp at the rail and the cascode bias at ground. Only the start-up device can
* leave that state, and a supply ramp alone can start the loop through its capacitances.
vsupply_dead vdd_dead 0 {vdd}
ibias_dead vdd_dead ibias_dead 10u
vinp_dead inp_dead_source 0 {vref-0.1}
rinp_dead inp_dead_source inp_dead 50
xdead vdd_dead 0 inp_dead ref ibias_dead test_en out_dead vdd_dead 0 0 0 0 0 0 0 0 echo_comp
cload_dead out_dead 0 50f
.ic v(xdead.vbp)={vdd} v(xdead.xbias.casc_bias)=0

* With the trim DAC in place, the operating point of a comparator without its start-up device found
* no solution at slow (a design-time copy without the DAC did). rshunt puts 1 pA/V of leakage from
* every node to ground, far below what any branch carries once running. Design-time runs with and
* without it at tt and fast, with and without the start-up device, gave settling times within 1 %
* and vbp drops within 0.5 mV of each other.
.option method=gear reltol=1e-4 rshunt=1e12
.control
save v(vdd) v(xdut.vbp) i(vsupply) v(xdead.vbp) i(vsupply_dead)
tran 1n 4u
meas tran vdd_end find v(vdd) at=4u

* SETTLING
* The last sample outside the band gives the settling time, and zero for a node that
* never left it, so a loop that stays dead is judged by its vbp drop.
meas tran ramp_vbp_end find v(xdut.vbp) at=4u
meas tran ramp_current_end find i(vsupply) at=4u
let ramp_outside = (abs(v(xdut.vbp) - ramp_vbp_end) gt 5m) + (abs(i(vsupply) - ramp_current_end) gt abs(0.02 * ramp_current_end))
let ramp_us = vecmax(time * (ramp_outside gt 0)) * 1e6
let ramp_drop_v = vdd_end - ramp_vbp_end

meas tran dead_vbp_end find v(xdead.vbp) at=4u
meas tran dead_current_end find i(vsupply_dead) at=4u
let dead_outside = (abs(v(xdead.vbp) - dead_vbp_end) gt 5m) + (abs(i(vsupply_dead) - dead_current_end) gt abs(0.02 * dead_current_end))
let dead_us = vecmax(time * (dead_outside gt 0)) * 1e6
let dead_drop_v = vdd_end - dead_vbp_end

let settle_us = (ramp_us gt dead_us) * ramp_us + (ramp_us le dead_us) * dead_us
let vbp_drop_v = (ramp_drop_v lt dead_drop_v) * ramp_drop_v + (ramp_drop_v ge dead_drop_v) * dead_drop_v
let supply_ua = -ramp_current_end * 1e6
print ramp_us dead_us settle_us ramp_drop_v dead_drop_v vbp_drop_v supply_ua

* TRIM REFERENCE
* vunit, the gate line of every 0.3/80 DAC unit, is fed by about 1.25 uA and settles long after
* the bias. A second run from the same start follows one 64-unit segment, whose current is a
* fixed share of the DAC's full scale, to 150 us: the last time it is more than 1 % of its final
* value away from it, and its share of that value 5 us after the ramp began. The step is at most
* 20 ns: with 40 and 80 ns the copy of the planted fault bias_start_device stopped on a time step
* too small at tt, and with it no figure of the run counts. At tt the settling time read 64.70,
* 64.76 and 64.78 us with 80, 40 and 20 ns steps (design-time runs).
save v(vdd) @n.xdut.xtrim.xmseg1.nsg13_lv_nmos[ids]
tran 1n 150u 0 20n
let segment = @n.xdut.xtrim.xmseg1.nsg13_lv_nmos[ids]
meas tran segment_end find segment at=150u
meas tran segment_5us find segment at=5u
* A DAC that never starts would read as settled at once, so the segment must end near its 64 units
* of about 41 nA (2.6 uA at tt).
if segment_end lt 1u
  echo Error: the trim DAC's segment carries under 1 uA at the end of the run
  quit 1
end
let segment_outside = abs(segment - segment_end) gt abs(0.01 * segment_end)
let trim_reference_settle_us = vecmax(time * segment_outside) * 1e6
let trim_reference_share_5us_pct = segment_5us / segment_end * 100
if trim_reference_settle_us gt 140
  echo Error: the trim reference does not settle within the run
  quit 1
end
print trim_reference_settle_us trim_reference_share_5us_pct
rusage time
.endc
.end
