* inp_dc: overlap of the input pairs over the common-mode range
.include ../build/xschem/ec_bias.spice
.include ../build/xschem/ec_input.spice
.include ../build/xschem/ec_trim.spice
.include ../build/xschem/ec_limamp_first.spice

* SUPPLY AND BIAS
vsupply vdd 0 {vdd}
ibias vdd ibias 10u
xbias vdd 0 ibias vbn vbp ec_bias

* INPUT STAGE AND ITS RECEIVER
* The first chain stage receives the stage's output; its own outputs go to fixed nodes
* at the level of the next stage's input.
vcm common 0 dc 0.55
vdifference common inp_side dc 0
rinp inp_side inp 50
rref common ref 50
xdut vdd 0 inp ref vbn vbp stage_p stage_n trim_p trim_n ec_input
* The trim DAC at mid-code with its route, as in the whole circuit
xtrim vdd 0 vbn vbp vdd 0 0 0 0 0 0 0 0 trim_p trim_n ec_trim
xwire_trim_p trim_p 0 cparasitic c=2f
xwire_trim_n trim_n 0 cparasitic c=2f
vsense_p stage_p receive_p 0
vsense_n stage_n receive_n 0
xreceiver vdd 0 vbn vbp receive_p receive_n next_p next_n ec_limamp_first
vnext_p next_p 0 0.7
vnext_n next_n 0 0.7

.option method=gear reltol=1e-4
.control
save @n.xdut.xmninp.nsg13_lv_nmos[ids] @n.xdut.xmnref.nsg13_lv_nmos[ids]
+ @n.xdut.xmpinp.nsg13_lv_pmos[ids] @n.xdut.xmpref.nsg13_lv_pmos[ids]
+ @n.xdut.xmninp.nsg13_lv_nmos[gm] @n.xdut.xmnref.nsg13_lv_nmos[gm]
+ @n.xdut.xmpinp.nsg13_lv_pmos[gm] @n.xdut.xmpref.nsg13_lv_pmos[gm]
+ v(inp) v(ref) v(xdut.tail_n) v(xdut.tail_p) i(vsense_p) i(vsense_n)

* DEVICES AT 0.55 V
op
let gm_id_ninp = @n.xdut.xmninp.nsg13_lv_nmos[gm] / abs(@n.xdut.xmninp.nsg13_lv_nmos[ids])
let gm_id_nref = @n.xdut.xmnref.nsg13_lv_nmos[gm] / abs(@n.xdut.xmnref.nsg13_lv_nmos[ids])
let gm_id_pinp = @n.xdut.xmpinp.nsg13_lv_pmos[gm] / abs(@n.xdut.xmpinp.nsg13_lv_pmos[ids])
let gm_id_pref = @n.xdut.xmpref.nsg13_lv_pmos[gm] / abs(@n.xdut.xmpref.nsg13_lv_pmos[ids])
let vgs_ninp = v(inp) - v(xdut.tail_n)
let vgs_nref = v(ref) - v(xdut.tail_n)
let vsg_pinp = v(xdut.tail_p) - v(inp)
let vsg_pref = v(xdut.tail_p) - v(ref)
print gm_id_ninp gm_id_nref gm_id_pinp gm_id_pref vgs_ninp vgs_nref vsg_pinp vsg_pref

* OVERLAP
* Each pair counts as on while it carries at least half of its own 20 uA tail.
let top = @vsupply[dc]
dc vcm 0 $&top 1m
let pair_n = abs(@n.xdut.xmninp.nsg13_lv_nmos[ids]) + abs(@n.xdut.xmnref.nsg13_lv_nmos[ids])
let pair_p = abs(@n.xdut.xmpinp.nsg13_lv_pmos[ids]) + abs(@n.xdut.xmpref.nsg13_lv_pmos[ids])
meas dc n_on when pair_n=10u rise=1
meas dc p_off when pair_p=10u fall=1
let overlap_mv = (p_off - n_on) * 1000
print overlap_mv

* TRANSCONDUCTANCE AGAINST REFERENCE
* From inp to the differential output current, by 1 mV about balance at each reference. The
* source in series with inp steps it down, so the figure is taken with a minus sign.
set gm_low = 1e9
set gm_high = 0
foreach level 15 25 35 45 55 65 75 85 95
  let common_level = $level / 100
  alter vcm dc = $&common_level
  dc vdifference -0.5m 0.5m 1m
  let output = i(vsense_p) - i(vsense_n)
  let gm_us = -(output[1] - output[0]) / 0.001 * 1e6
  echo gm_{$level}_us = $&gm_us
  if gm_us lt $gm_low
    set gm_low = $&gm_us
  end
  if gm_us gt $gm_high
    set gm_high = $&gm_us
  end
end
let gm_min_us = $gm_low
let gm_max_us = $gm_high
let gm_ratio = gm_max_us / gm_min_us
print gm_min_us gm_max_us gm_ratio
rusage time
.endc
.end
