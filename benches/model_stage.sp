* model_stage: static transfer of each chain stage into its own load, and the comparator's trip current
.include header.spice
.include cells.spice

* SUPPLY AND BIAS
vsupply vdd 0 {vdd}
ibias vdd ibias 10u
xbias vdd 0 ibias vbn vbp ec_bias

* STAGES AND THEIR LOADS
* Each stage sits at the position it has in ec_chain and drives the stage that follows it
* there, whose own outputs go to fixed nodes at the level of a stage input. The inputs carry
* the 25 uA common mode, and idiffN moves its current from one input to the other, so the
* difference is twice its value.
.subckt drive in_p in_n
iin_p 0 in_p 25u
iin_n 0 in_n 25u
.ends drive

xdrive1 in1_p in1_n drive
idiff1 in1_n feed1 0
vfeed1 feed1 in1_p 0
xstage1 vdd 0 vbn vbp in1_p in1_n out1_p out1_n ec_limamp_first
vsense1_p out1_p load1_p 0
vsense1_n out1_n load1_n 0
xload1 vdd 0 vbn vbp load1_p load1_n 0.7 0.7 ec_limamp_early

xdrive2 in2_p in2_n drive
idiff2 in2_n feed2 0
vfeed2 feed2 in2_p 0
xstage2 vdd 0 vbn vbp in2_p in2_n out2_p out2_n ec_limamp_early
vsense2_p out2_p load2_p 0
vsense2_n out2_n load2_n 0
xload2 vdd 0 vbn vbp load2_p load2_n rest_p rest_n ec_limamp_early

xdrive3 in3_p in3_n drive
idiff3 in3_n feed3 0
vfeed3 feed3 in3_p 0
xstage3 vdd 0 vbn vbp in3_p in3_n out3_p out3_n ec_limamp_early
vsense3_p out3_p load3_p 0
vsense3_n out3_n load3_n 0
xload3 vdd 0 vbn vbp load3_p load3_n rest_p rest_n ec_limamp

xdrive4 in4_p in4_n drive
idiff4 in4_n feed4 0
vfeed4 feed4 in4_p 0
xstage4 vdd 0 vbn vbp in4_p in4_n out4_p out4_n ec_limamp
vsense4_p out4_p load4_p 0
vsense4_n out4_n load4_n 0
xload4 vdd 0 vbn vbp load4_p load4_n rest_p rest_n ec_limamp

xdrive5 in5_p in5_n drive
idiff5 in5_n feed5 0
vfeed5 feed5 in5_p 0
xstage5 vdd 0 vbn vbp in5_p in5_n out5_p out5_n ec_limamp
vsense5_p out5_p load5_p 0
vsense5_n out5_n load5_n 0
xload5 vdd 0 vbn vbp load5_p load5_n rest_p rest_n ec_limamp

xdrive6 in6_p in6_n drive
idiff6 in6_n feed6 0
vfeed6 feed6 in6_p 0
xstage6 vdd 0 vbn vbp in6_p in6_n out6_p out6_n ec_limamp
vsense6_p out6_p load6_p 0
vsense6_n out6_n load6_n 0
xload6 vdd 0 vbn vbp load6_p load6_n cmp6 ec_icomp
vrest_p rest_p 0 0.7
vrest_n rest_n 0 0.7

* COMPARATOR
xdrive7 in7_p in7_n drive
idiff7 in7_n feed7 0
vfeed7 feed7 in7_p 0
xcompare vdd 0 vbn vbp in7_p in7_n cmp ec_icomp
xbuffer vdd 0 cmp out outb ec_outbuf
cload out 0 50f

.option method=gear reltol=1e-4
.control
set wr_singlescale
set wr_vecnames
foreach stage 1 2 3 4 5 6
  save i(vfeed{$stage}) i(vsense{$stage}_p) i(vsense{$stage}_n)
  dc idiff{$stage} -25u 25u 0.1u
  let input = 2 * i(vfeed{$stage})
  let output = i(vsense{$stage}_p) - i(vsense{$stage}_n)
  wrdata stage_{$stage} input output
  destroy all
end
save i(vfeed7) v(cmp) v(vdd)
dc idiff7 -2u 2u 0.01u
let input = 2 * i(vfeed7)
let cmp = v(cmp)
let vdd = v(vdd)
wrdata compare input cmp vdd
destroy all
rusage time
.endc
.end
