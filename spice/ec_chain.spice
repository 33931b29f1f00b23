.include ../build/xschem/ec_limamp_first.spice
.include ../build/xschem/ec_limamp.spice

.subckt ec_chain vdd vss vbn vbp iip iin iop ion

* The first stage differs from the rest because its 4 um2 input devices set the offset.
* Small inputs on the later stages keep their nodes fast. Six stages, so a 3 mV
* step limits before the comparator and its delay stops depending on the overdrive.
XSTAGE1 vdd vss vbn vbp iip iin link1_p link1_n ec_limamp_first
XSTAGE2 vdd vss vbn vbp link1_p link1_n link2_p link2_n ec_limamp
XSTAGE3 vdd vss vbn vbp link2_p link2_n link3_p link3_n ec_limamp
XSTAGE4 vdd vss vbn vbp link3_p link3_n link4_p link4_n ec_limamp
XSTAGE5 vdd vss vbn vbp link4_p link4_n link5_p link5_n ec_limamp
XSTAGE6 vdd vss vbn vbp link5_p link5_n iop ion ec_limamp

.ends ec_chain
