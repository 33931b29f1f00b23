* nse: input-referred noise at the trip point, 0.5 to 10 MHz, chain and comparator as schematics
.include ../spice/echo_comp.spice
.include ../build/spice/echo_comp_schematic.spice
.param vref=0.55
.param trip={vref}
.param majority=31
.csparam majority={majority}

* SUPPLY, BIAS AND TESTER
vsupply vdd 0 {vdd}
ibias vdd ibias 10u
vtest test_en 0 0
vreference ref_source 0 {vref}
rref ref_source ref 50
rinp inp_source inp 50
xdut vdd 0 inp ref ibias test_en out vdd 0 0 0 0 0 0 0 0 echo_comp_schematic
cload out 0 50f
vinp inp_source 0 dc {trip} ac 1

* A mismatch draw once let the operating point settle on vbn near -3e16 V, where the bias
* resistor leaves its model's range and carries no current, so the bias line starts from its own level.
.nodeset v(xdut.vbn)=0.45
.option method=gear reltol=1e-4
.control
save v(out)
let reference = @vreference[dc]
let half = @vsupply[dc] / 2
let low = reference - 0.04
let high = reference + 0.04
dc vinp $&low $&high 0.1m
meas dc trip_level when v(out)=$&half rise=1
alterparam trip = $&trip_level
reset

* The third stage input is still linear at the trip point, and the stages after it
* add nothing that the gain ahead of them does not divide away.
noise v(xdut.xchain.link2_p, xdut.xchain.link2_n) vinp dec 40 0.5meg 10meg

* density for the datasheet
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata nse_density inoise_spectrum
setplot noise2

* A node name that the chain lacks gives zero noise without an error.
if inoise_total le 0
  echo Error: no noise at the chain nodes
  quit 1
end
let noise_uv = inoise_total * 1e6
print noise_uv

* DECISION NOISE
* A single decision of the trim search sees the noise at the comparator's input over the chain's
* whole bandwidth. It is the output noise over all frequencies divided by the low-frequency gain,
* and the majority of the search's last bits divides it by the root of its sample count.
noise v(xdut.decide_p, xdut.decide_n) vinp dec 20 1k 10g
setplot noise3
let gain = onoise_spectrum[0] / inoise_spectrum[0]
set gain = $&gain
setplot noise4
if onoise_total le 0 or $gain le 0
  echo Error: no decision noise at the comparator's input
  quit 1
end
let decision_noise_uv = onoise_total / $gain * 1e6
let majority_noise_uv = decision_noise_uv / sqrt(majority)
print decision_noise_uv majority_noise_uv
rusage time
.endc
.end
