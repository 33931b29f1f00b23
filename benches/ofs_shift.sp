* ofs_shift: input-referred offset of a fixed threshold shift on one device at a time, schematics
.include ../spice/echo_comp.spice
.include ../build/spice/echo_comp_schematic.spice
.param vref=0.55
.param shift=5m
.csparam shift={shift}

* SUPPLY, BIAS AND TESTER
vsupply vdd 0 {vdd}
ibias vdd ibias 10u
vtest test_en 0 0
vreference ref_source 0 {vref}
rref ref_source ref 50
rinp inp_source inp 50
xdut vdd 0 inp ref ibias test_en out vdd 0 0 0 0 0 0 0 0 echo_comp_schematic
cload out 0 50f
vinp inp_source 0 dc {vref}

.nodeset v(xdut.vbn)=0.45
.option method=gear reltol=1e-4
.control
save v(xdut.xchain.link3_p) v(xdut.xchain.link3_n)
let reference = @vreference[dc]
let low = reference - 0.012
let high = reference + 0.012
set low = $&low
set high = $&high
set total = 0

* The trip point is read at the fourth stage's input, which is still linear there and has no
* hysteresis. A shift that moves it out of the sweep leaves no crossing and fails the deck.
dc vinp $low $high 0.1m
let balance = v(xdut.xchain.link3_p) - v(xdut.xchain.link3_n)
let nominal = 0
meas dc nominal when balance=0 cross=1
if nominal eq 0
  echo Error: no balance without a shift
  quit 1
end
let offset_mv = (nominal - reference) * 1000
print offset_mv
set nominal = $&nominal

* NMOS
foreach device xinput.xmninp xinput.xmnref xinput.xmswn xinput.xmfolddn_p xinput.xmfolddn_n xinput.xmcgn_p xinput.xmcgn_n xchain.xstage1.xmdp xchain.xstage1.xmdn xchain.xstage1.xmpp xchain.xstage1.xmpn xchain.xstage2.xmdp xchain.xstage2.xmdn xchain.xstage2.xmpp xchain.xstage2.xmpn xchain.xstage3.xmdp xchain.xstage3.xmdn xchain.xstage3.xmpp xchain.xstage3.xmpn
  alter @n.xdut.{$device}.nsg13_lv_nmos[delvto] = $&shift
  dc vinp $low $high 0.1m
  let balance = v(xdut.xchain.link3_p) - v(xdut.xchain.link3_n)
  let trip = 0
  meas dc trip when balance=0 cross=1
  if trip eq 0
    echo Error: no balance with $device shifted
    quit 1
  end
  let moved_mv = (trip - $nominal) * 1000
  let sigma_mv = abs(moved_mv / (shift * 1000)) * 3.9 / sqrt(@n.xdut.{$device}.nsg13_lv_nmos[w] * @n.xdut.{$device}.nsg13_lv_nmos[l] * 1e12)
  let total = $total + sigma_mv * sigma_mv
  set total = $&total
  echo $device moved_mv = $&moved_mv sigma_mv = $&sigma_mv
  alter @n.xdut.{$device}.nsg13_lv_nmos[delvto] = 0
end

* PMOS
foreach device xinput.xmpinp xinput.xmpref xinput.xmswp xinput.xmfoldup_p xinput.xmfoldup_n xinput.xmcgp_p xinput.xmcgp_n xchain.xstage1.xmsrcp xchain.xstage1.xmsrcn xchain.xstage1.xmcasp xchain.xstage1.xmcasn xchain.xstage2.xmsrcp xchain.xstage2.xmsrcn xchain.xstage3.xmsrcp xchain.xstage3.xmsrcn
  alter @n.xdut.{$device}.nsg13_lv_pmos[delvto] = $&shift
  dc vinp $low $high 0.1m
  let balance = v(xdut.xchain.link3_p) - v(xdut.xchain.link3_n)
  let trip = 0
  meas dc trip when balance=0 cross=1
  if trip eq 0
    echo Error: no balance with $device shifted
    quit 1
  end
  let moved_mv = (trip - $nominal) * 1000
  let sigma_mv = abs(moved_mv / (shift * 1000)) * 2.2 / sqrt(@n.xdut.{$device}.nsg13_lv_pmos[w] * @n.xdut.{$device}.nsg13_lv_pmos[l] * 1e12)
  let total = $total + sigma_mv * sigma_mv
  set total = $&total
  echo $device moved_mv = $&moved_mv sigma_mv = $&sigma_mv
  alter @n.xdut.{$device}.nsg13_lv_pmos[delvto] = 0
end

* The kit's threshold mismatch is 3.9 mV um for NMOS and 2.2 mV um for PMOS, so the root sum
* of squares over the listed devices estimates the threshold part of the offset sigma.
let threshold_sigma_mv = sqrt($total)
print threshold_sigma_mv
rusage time
.endc
.end
