.include ../build/xschem/ec_bias.spice
.include ../build/xschem/ec_input.spice
.include ../build/xschem/ec_trim.spice
.include ../build/xschem/ec_limamp_first.spice
.include ../build/xschem/ec_limamp_early.spice
.include ../build/xschem/ec_limamp.spice
.include ../build/xschem/ec_icomp.spice
.include ../build/xschem/ec_outbuf.spice
.include ../build/xschem/ec_tloop.spice
.include ec_chain.spice

.subckt echo_comp vdd vss inp ref ibias test_en out t8 t7 t6 t5 t4 t3 t2 t1 t0
xbias vdd vss ibias vbn vbp ec_bias
xinput vdd vss inp ref vbn vbp stage_p stage_n trim_p trim_n ec_input
xtrim vdd vss vbn vbp t8 t7 t6 t5 t4 t3 t2 t1 t0 trim_p trim_n ec_trim
xchain vdd vss vbn vbp stage_p stage_n decide_p decide_n ec_chain
xcompare vdd vss vbn vbp decide_p decide_n cmp ec_icomp
xbuffer vdd vss cmp out outb ec_outbuf
xloop vdd vss test_en inp ref outb ec_tloop

* WIRE LOADS
* About 0.1 fF per um of planned route between the blocks.
xwire_vbn vbn vss cparasitic c=10f
xwire_vbp vbp vss cparasitic c=10f
xwire_inp inp vss cparasitic c=5f
xwire_ref ref vss cparasitic c=5f
xwire_stage_p stage_p vss cparasitic c=3f
xwire_stage_n stage_n vss cparasitic c=3f
xwire_trim_p trim_p vss cparasitic c=2f
xwire_trim_n trim_n vss cparasitic c=2f
xwire_decide_p decide_p vss cparasitic c=3f
xwire_decide_n decide_n vss cparasitic c=3f
xwire_cmp cmp vss cparasitic c=2f
xwire_outb outb vss cparasitic c=5f
.ends echo_comp
