* chatter: trip-point hold, slow small sine and a common-mode step through the pair hand-over
.include ../spice/echo_comp.spice
.param vref=0.55
.param trip={vref}
.param noise_rms=0
.param shift={vref < 0.7 ? 0.4 : -0.4}

* SUPPLY, BIAS AND TESTER
vsupply vdd 0 {vdd}
ibias vdd ibias 10u
vtest test_en 0 0
rref ref_source ref 50
rinp inp_source inp 50
xdut vdd 0 inp ref ibias test_en out vdd 0 0 0 0 0 0 0 0 echo_comp
cload out 0 50f

* STIMULUS
* Hold at the trip point for 2 us, then two periods of a 3 mV sine at 0.5 MHz, then 20 mV
* above the trip while inp and ref step together through the pair hand-over and back.
* The sources are in series and all but vtrip are zero at DC, so a DC sweep of vtrip
* moves inp alone. The second sine cancels the first after two periods.
vshift common 0 pwl(0 0 6.2u 0 6.2001u {shift} 6.5u {shift} 6.5001u 0)
breference ref_source 0 v = {vref} + v(common)
vtrip inp_source sine_on dc {trip} ac 1
vsine_on sine_on sine_off sin(0 3m 0.5meg 2u)
vsine_off sine_off above sin(0 -3m 0.5meg 6u)
vabove above shifted pwl(0 0 6u 0 6.0001u 20m)
eshift shifted noise common 0 1
vnoise noise 0 dc 0 trrandom(2 50n 0 {noise_rms})

.option method=gear reltol=1e-4
.control
set wr_singlescale
set wr_vecnames
let half = @vsupply[dc] / 2
let reference = @vtrip[dc]

* TRIP POINT
let low = reference - 0.04
let high = reference + 0.04
dc vtrip $&low $&high 0.1m
meas dc trip_level when v(out)=$&half rise=1
let offset = trip_level - reference
set offset_value = $&offset
alterparam trip = $&trip_level
reset

* NOISELESS RUN
save v(inp) v(ref) v(out) v(vdd) @n.xdut.xinput.xmwilnc.nsg13_lv_nmos[ids] @n.xdut.xinput.xmwilpc.nsg13_lv_pmos[ids] v(xdut.xcompare.sum)
tran 0.5n 6.8u 0 2n
let inp = v(inp)
let ref = v(ref)
let out = v(out)
let vdd = v(vdd)
let trip = v(ref) + $offset_value
let wilson_n = @n.xdut.xinput.xmwilnc.nsg13_lv_nmos[ids]
let wilson_p = @n.xdut.xinput.xmwilpc.nsg13_lv_pmos[ids]
let follower = v(xdut.xcompare.sum)
wrdata chatter_quiet inp ref out vdd trip wilson_n wilson_p follower
destroy all

* NOISY RUN
* For information only: a seeded random input with the rms of the .noise estimate.
* The save list of the first run would hide the noise totals, so it is cleared first.
delete all
noise v(xdut.xchain.link2_p, xdut.xchain.link2_n) vtrip dec 20 0.5meg 10meg
let input_noise = inoise_total
print input_noise
alterparam noise_rms = $&input_noise
reset
save v(inp) v(ref) v(out) v(vdd)
tran 0.5n 6u 0 2n
let inp = v(inp)
let ref = v(ref)
let out = v(out)
let vdd = v(vdd)
let trip = v(ref) + $offset_value
wrdata noisy_run inp ref out vdd trip
rusage time
.endc
.end
