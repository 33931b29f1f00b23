v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 40 0 0 {name=p2 lab=vss}
C {iopin.sym} -200 80 0 0 {name=p3 lab=vbn}
C {iopin.sym} -200 120 0 0 {name=p4 lab=vbp}
C {iopin.sym} -200 160 0 0 {name=p5 lab=iip}
C {iopin.sym} -200 200 0 0 {name=p6 lab=iin}
C {iopin.sym} -200 240 0 0 {name=p7 lab=cmp}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=Mrcv_p w=2u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=iip}
C {lab_pin.sym} -20 0 0 1 {name=l2 lab=iip}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {2/0.5, small because the chain gain makes its mismatch negligible, light decide nodes} 70 -40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 0 0 0 {name=Mrcv_n w=2u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 -30 0 0 {name=l5 lab=iin}
C {lab_pin.sym} 340 0 0 1 {name=l6 lab=iin}
C {lab_pin.sym} 380 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 380 0 0 0 {name=l8 lab=vss}
T {2/0.5, same as XMrcv_p} 430 -40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 0 0 0 {name=Mcopy_p w=2u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 -30 0 0 {name=l9 lab=sum}
C {lab_pin.sym} 700 0 0 1 {name=l10 lab=iip}
C {lab_pin.sym} 740 30 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 740 0 0 0 {name=l12 lab=vss}
T {1:1 copy of i(iip), the full 15 uA of signal reaches the sum node} 790 -40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 0 0 0 {name=Mcopy_n w=2u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 -30 0 0 {name=l13 lab=turn}
C {lab_pin.sym} 1060 0 0 1 {name=l14 lab=iin}
C {lab_pin.sym} 1100 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 1100 0 0 0 {name=l16 lab=vss}
T {1:1 copy of i(iin) into the PMOS diode} 1150 -40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 160 0 0 {name=Mturn_d w=6u l=0.25u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 190 0 0 {name=l17 lab=turn}
C {lab_pin.sym} -20 160 0 1 {name=l18 lab=turn}
C {lab_pin.sym} 20 130 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 20 160 0 0 {name=l20 lab=vdd}
T {6/0.25 ng=2 PMOS diode at 25 uA, short so the turn node stays small} 70 120 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 160 0 0 {name=Mturn_o w=6u l=0.25u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 190 0 0 {name=l21 lab=sum}
C {lab_pin.sym} 340 160 0 1 {name=l22 lab=turn}
C {lab_pin.sym} 380 130 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 380 160 0 0 {name=l24 lab=vdd}
T {PMOS copy, sources i(iin) into the sum node} 430 120 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 160 0 0 {name=Mclamp_n w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 130 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 700 160 0 1 {name=l26 lab=cmp}
C {lab_pin.sym} 740 190 0 0 {name=l27 lab=sum}
C {lab_pin.sym} 740 160 0 0 {name=l28 lab=vss}
T {near minimum size because wider followers load sum and cmp and slow the decision} 790 120 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 160 0 0 {name=Mclamp_p w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 190 0 0 {name=l29 lab=vss}
C {lab_pin.sym} 1060 160 0 1 {name=l30 lab=cmp}
C {lab_pin.sym} 1100 130 0 0 {name=l31 lab=sum}
C {lab_pin.sym} 1100 160 0 0 {name=l32 lab=sum}
T {own n-well tied to sum to avoid body effect widening the dead band} 1150 120 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 320 0 0 {name=Mstarve_p w=18u l=1u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 350 0 0 {name=l33 lab=supply_p}
C {lab_pin.sym} -20 320 0 1 {name=l34 lab=vbp}
C {lab_pin.sym} 20 290 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 20 320 0 0 {name=l36 lab=vdd}
T {three bias units cap the slewing current at 30 uA, the standing current is far lower} 70 280 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 320 0 0 {name=Mstarve_n w=6u l=1u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 290 0 0 {name=l37 lab=supply_n}
C {lab_pin.sym} 340 320 0 1 {name=l38 lab=vbn}
C {lab_pin.sym} 380 350 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 380 320 0 0 {name=l40 lab=vss}
T {three bias units} 430 280 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 320 0 0 {name=Minv_p w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 350 0 0 {name=l41 lab=cmp}
C {lab_pin.sym} 700 320 0 1 {name=l42 lab=sum}
C {lab_pin.sym} 740 290 0 0 {name=l43 lab=supply_p}
C {lab_pin.sym} 740 320 0 0 {name=l44 lab=vdd}
T {small gate on the sum node} 790 280 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 320 0 0 {name=Minv_n w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 290 0 0 {name=l45 lab=cmp}
C {lab_pin.sym} 1060 320 0 1 {name=l46 lab=sum}
C {lab_pin.sym} 1100 350 0 0 {name=l47 lab=supply_n}
C {lab_pin.sym} 1100 320 0 0 {name=l48 lab=vss}
T {small gate on the sum node} 1150 280 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 0 480 0 0 {name=Cw_sum C=3f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 0 450 0 0 {name=l49 lab=sum}
C {lab_pin.sym} 0 510 0 0 {name=l50 lab=vss}
T {WIRE LOAD} 70 440 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 360 480 0 0 {name=Cw_turn C=2f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 360 450 0 0 {name=l51 lab=turn}
C {lab_pin.sym} 360 510 0 0 {name=l52 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 720 480 0 0 {name=Cw_cmp C=2f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 720 450 0 0 {name=l53 lab=cmp}
C {lab_pin.sym} 720 510 0 0 {name=l54 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1080 480 0 0 {name=Cw_iip C=2f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1080 450 0 0 {name=l55 lab=iip}
C {lab_pin.sym} 1080 510 0 0 {name=l56 lab=vss}
T {receiver diode to its copy, about 20 um} 1150 440 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 0 640 0 0 {name=Cw_iin C=2f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 0 610 0 0 {name=l57 lab=iin}
C {lab_pin.sym} 0 670 0 0 {name=l58 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 360 640 0 0 {name=Cw_supply_p C=1f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 360 610 0 0 {name=l59 lab=supply_p}
C {lab_pin.sym} 360 670 0 0 {name=l60 lab=vss}
T {starved supplies, about 10 um} 430 600 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 720 640 0 0 {name=Cw_supply_n C=1f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 720 610 0 0 {name=l61 lab=supply_n}
C {lab_pin.sym} 720 670 0 0 {name=l62 lab=vss}
