* nse: input-referred noise at the trip point, 0.5 to 10 MHz, chain and comparator as schematics
.include ../spice/echo_comp.spice
.include ../build/spice/echo_comp_schematic.spice
.param vref=0.55
.param trip={vref}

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
if inoise_total <= 0
  echo Error: no noise at the chain nodes
end
let noise_uv = inoise_total * 1e6
print noise_uv
rusage time
.endc
.end
