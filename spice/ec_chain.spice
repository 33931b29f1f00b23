.subckt ec_chain vdd vss vbn vbp iip iin iop ion

* STAGES
* The first three stages carry larger input devices because their mismatch still reaches
* the input. Six stages bring a 3 mV step into limiting ahead of the comparator.
xstage1 vdd vss vbn vbp iip iin link1_p link1_n ec_limamp_first
xstage2 vdd vss vbn vbp link1_p link1_n link2_p link2_n ec_limamp_early
xstage3 vdd vss vbn vbp link2_p link2_n link3_p link3_n ec_limamp_early
xstage4 vdd vss vbn vbp link3_p link3_n link4_p link4_n ec_limamp
xstage5 vdd vss vbn vbp link4_p link4_n link5_p link5_n ec_limamp
xstage6 vdd vss vbn vbp link5_p link5_n iop ion ec_limamp

.ends ec_chain
