* headroom: saturation margin of the chain's and the input stage's current sources and cascodes, schematic
* The stage cells are instantiated one by one, because the drawn chain is one flat netlist
* whose stage devices carry other names.
.include ../build/xschem/ec_bias.spice
.include ../build/xschem/ec_input.spice
.include ../build/xschem/ec_trim.spice
.include ../build/xschem/ec_limamp_first.spice
.include ../build/xschem/ec_limamp_early.spice
.include ../build/xschem/ec_limamp.spice
.include ../build/xschem/ec_icomp.spice
.param vref=0.55 overdrive=0

* SUPPLY AND BIAS
vsupply vdd 0 {vdd}
ibias vdd ibias 10u
xbias vdd 0 ibias vbn vbp ec_bias

* INPUT STAGE, CHAIN AND COMPARATOR
vreference ref 0 {vref}
vinput inp 0 {vref+overdrive}
xinput vdd 0 inp ref vbn vbp stage_p stage_n trim_p trim_n ec_input
* The trim DAC at mid-code with its route, as in the whole circuit
xtrim vdd 0 vbn vbp vdd 0 0 0 0 0 0 0 0 trim_p trim_n ec_trim
xwire_trim_p trim_p 0 cparasitic c=2f
xwire_trim_n trim_n 0 cparasitic c=2f
xstage1 vdd 0 vbn vbp stage_p stage_n link1_p link1_n ec_limamp_first
xstage2 vdd 0 vbn vbp link1_p link1_n link2_p link2_n ec_limamp_early
xstage3 vdd 0 vbn vbp link2_p link2_n link3_p link3_n ec_limamp_early
xstage4 vdd 0 vbn vbp link3_p link3_n link4_p link4_n ec_limamp
xstage5 vdd 0 vbn vbp link4_p link4_n link5_p link5_n ec_limamp
xstage6 vdd 0 vbn vbp link5_p link5_n decide_p decide_n ec_limamp
xcompare vdd 0 vbn vbp decide_p decide_n cmp ec_icomp

* MARGIN
* Vds - Vdsat (PSP's vdss) of every source and cascode, at balance and with the input 100 mV
* to either side, which drives every stage into limiting. The tail, tail cascode and Wilson
* output of an input pair that the level has switched off are left out. A pair counts as off
* when its two devices carry less than 5 uA, a quarter of its own two-unit tail. The comparator's
* starved inverter devices are switches and are not listed. The trim DAC's returns and its
* thirteen weights (sinks) are listed; its switches are switches.
.option method=gear reltol=1e-4
.control
let worst = 10
foreach level 0.15 0.35 0.55 0.75 0.95
  foreach step 0 0.1 -0.1
    alterparam vref=$level
    alterparam overdrive=$step
    reset
    op
    let pair_n = @n.xinput.xmninp.nsg13_lv_nmos[ids] + @n.xinput.xmnref.nsg13_lv_nmos[ids]
    let pair_p = @n.xinput.xmpinp.nsg13_lv_pmos[ids] + @n.xinput.xmpref.nsg13_lv_pmos[ids]
    foreach device xstage1.xmtail.nsg13_lv_nmos xstage1.xmsrcp.nsg13_lv_pmos
    + xstage1.xmsrcn.nsg13_lv_pmos xstage1.xmcasp.nsg13_lv_pmos xstage1.xmcasn.nsg13_lv_pmos
    + xstage2.xmtail.nsg13_lv_nmos xstage2.xmsrcp.nsg13_lv_pmos xstage2.xmsrcn.nsg13_lv_pmos
    + xstage2.xmcasp.nsg13_lv_pmos xstage2.xmcasn.nsg13_lv_pmos xstage3.xmtail.nsg13_lv_nmos
    + xstage3.xmsrcp.nsg13_lv_pmos xstage3.xmsrcn.nsg13_lv_pmos xstage3.xmcasp.nsg13_lv_pmos
    + xstage3.xmcasn.nsg13_lv_pmos xstage4.xmtail.nsg13_lv_nmos xstage4.xmsrcp.nsg13_lv_pmos
    + xstage4.xmsrcn.nsg13_lv_pmos xstage4.xmcasp.nsg13_lv_pmos xstage4.xmcasn.nsg13_lv_pmos
    + xstage5.xmtail.nsg13_lv_nmos xstage5.xmsrcp.nsg13_lv_pmos xstage5.xmsrcn.nsg13_lv_pmos
    + xstage5.xmcasp.nsg13_lv_pmos xstage5.xmcasn.nsg13_lv_pmos xstage6.xmtail.nsg13_lv_nmos
    + xstage6.xmsrcp.nsg13_lv_pmos xstage6.xmsrcn.nsg13_lv_pmos xstage6.xmcasp.nsg13_lv_pmos
    + xstage6.xmcasn.nsg13_lv_pmos xinput.xmfoldup_p.nsg13_lv_pmos xinput.xmfoldup_n.nsg13_lv_pmos
    + xinput.xmfolddn_p.nsg13_lv_nmos xinput.xmfolddn_n.nsg13_lv_nmos xinput.xmcgp_p.nsg13_lv_pmos
    + xinput.xmcgp_n.nsg13_lv_pmos xinput.xmcgn_p.nsg13_lv_nmos xinput.xmcgn_n.nsg13_lv_nmos
    + xtrim.xmret_p.nsg13_lv_pmos xtrim.xmret_n.nsg13_lv_pmos xtrim.xmseg1.nsg13_lv_nmos
    + xtrim.xmseg2.nsg13_lv_nmos xtrim.xmseg3.nsg13_lv_nmos xtrim.xmseg4.nsg13_lv_nmos
    + xtrim.xmseg5.nsg13_lv_nmos xtrim.xmseg6.nsg13_lv_nmos xtrim.xmseg7.nsg13_lv_nmos
    + xtrim.xmbit0.nsg13_lv_nmos xtrim.xmbit1.nsg13_lv_nmos xtrim.xmbit2.nsg13_lv_nmos
    + xtrim.xmbit3.nsg13_lv_nmos xtrim.xmbit4.nsg13_lv_nmos xtrim.xmbit5.nsg13_lv_nmos
      let margin = @n.{$device}[vds] - @n.{$device}[vdss]
      echo margin of $device at $level V $step V: $&margin
      if margin < worst
        let worst = margin
      end
    end
    if pair_n > 5e-6

      foreach device xinput.xmtailn.nsg13_lv_nmos xinput.xmtailncasc.nsg13_lv_nmos
      + xinput.xmwilnb.nsg13_lv_nmos xinput.xmwilnc.nsg13_lv_nmos
        let margin = @n.{$device}[vds] - @n.{$device}[vdss]
        echo margin of $device at $level V $step V: $&margin
        if margin < worst
          let worst = margin
        end
      end
    end
    if pair_p > 5e-6

      foreach device xinput.xmtailp.nsg13_lv_pmos xinput.xmtailpcasc.nsg13_lv_pmos
      + xinput.xmwilpb.nsg13_lv_pmos xinput.xmwilpc.nsg13_lv_pmos
        let margin = @n.{$device}[vds] - @n.{$device}[vdss]
        echo margin of $device at $level V $step V: $&margin
        if margin < worst
          let worst = margin
        end
      end
    end
  end
end
let margin_mv = worst * 1000
print margin_mv
rusage time
.endc
.end
