v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 40 0 0 {name=p2 lab=vss}
C {iopin.sym} -200 80 0 0 {name=p3 lab=ibias}
C {iopin.sym} -200 120 0 0 {name=p4 lab=vbn}
C {iopin.sym} -200 160 0 0 {name=p5 lab=vbp}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=Mdioden w=2u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=ibias}
C {lab_pin.sym} -20 0 0 1 {name=l2 lab=ibias}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {The bench current runs into one unit diode, so the pin sits one V_GS above vss and no mirror error lies between the bench and the unit devices. unit NMOS 2/1 diode} 70 -40 0 0 0.15 0.15 {}
C {sg13g2_pr/rsil.sym} 360 0 0 0 {name=Rlink body=vss w=0.5u l=20u m=1 b=0 model=rsil spiceprefix=X}
C {lab_pin.sym} 360 -30 0 0 {name=l5 lab=ibias}
C {lab_pin.sym} 360 30 0 0 {name=l6 lab=vbn}
T {rsil link and cmim cap keep pin noise and routing off vbn, no DC current} 430 -40 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 720 0 0 0 {name=Clink w=10u l=10u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 720 -30 0 0 {name=l7 lab=vbn}
C {lab_pin.sym} 720 30 0 0 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 0 0 0 {name=Mcascbase w=6u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 30 0 0 {name=l9 lab=casc_bias}
C {lab_pin.sym} 1060 0 0 1 {name=l10 lab=vbp}
C {lab_pin.sym} 1100 -30 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 1100 0 0 0 {name=l12 lab=vdd}
T {unit on vbp into two stacked unit diodes, casc_bias at two V_GS} 1150 -40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 160 0 0 {name=Mstart w=0.15u l=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 190 0 0 {name=l13 lab=casc_bias}
C {lab_pin.sym} -20 160 0 1 {name=l14 lab=vss}
C {lab_pin.sym} 20 130 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 20 160 0 0 {name=l16 lab=vdd}
T {This branch and the PMOS line feed each other and could both rest at zero, so a 0.15/10 PMOS that is always on starts casc_bias. It adds well under 1 uA.} 70 120 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 160 0 0 {name=Mcascstack w=2u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 130 0 0 {name=l17 lab=casc_bias}
C {lab_pin.sym} 340 160 0 1 {name=l18 lab=casc_bias}
C {lab_pin.sym} 380 190 0 0 {name=l19 lab=casc_mid}
C {lab_pin.sym} 380 160 0 0 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 160 0 0 {name=Mcascdiode w=2u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 130 0 0 {name=l21 lab=casc_mid}
C {lab_pin.sym} 700 160 0 1 {name=l22 lab=casc_mid}
C {lab_pin.sym} 740 190 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 740 160 0 0 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 160 0 0 {name=Mcopyp w=2u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 130 0 0 {name=l25 lab=copy_p}
C {lab_pin.sym} 1060 160 0 1 {name=l26 lab=vbn}
C {lab_pin.sym} 1100 190 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 1100 160 0 0 {name=l28 lab=vss}
T {unit NMOS 2/1 copies 10 uA into the PMOS diode} 1150 120 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 320 0 0 {name=Mcascp w=2u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 290 0 0 {name=l29 lab=vbp}
C {lab_pin.sym} -20 320 0 1 {name=l30 lab=casc_bias}
C {lab_pin.sym} 20 350 0 0 {name=l31 lab=copy_p}
C {lab_pin.sym} 20 320 0 0 {name=l32 lab=vss}
T {2/1 cascode, so the copy sits at the V_DS of the vbn diode on every supply} 70 280 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 320 0 0 {name=Mdiodep w=6u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 350 0 0 {name=l33 lab=vbp}
C {lab_pin.sym} 340 320 0 1 {name=l34 lab=vbp}
C {lab_pin.sym} 380 290 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 380 320 0 0 {name=l36 lab=vdd}
T {unit PMOS 6/1 diode sets vbp at 10 uA} 430 280 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 720 320 0 0 {name=Cvbn C=20f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 720 290 0 0 {name=l37 lab=vbn}
C {lab_pin.sym} 720 350 0 0 {name=l38 lab=vss}
T {WIRE LOAD} 790 280 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1080 320 0 0 {name=Cvbp C=20f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1080 290 0 0 {name=l39 lab=vbp}
C {lab_pin.sym} 1080 350 0 0 {name=l40 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 480 0 0 {name=Cibias C=2f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 0 450 0 0 {name=l41 lab=ibias}
C {lab_pin.sym} 0 510 0 0 {name=l42 lab=vss}
T {pin to the diode, about 20 um} 70 440 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 360 480 0 0 {name=Ccascbias C=1f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 360 450 0 0 {name=l43 lab=casc_bias}
C {lab_pin.sym} 360 510 0 0 {name=l44 lab=vss}
T {local nets, about 10 um} 430 440 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 720 480 0 0 {name=Ccascmid C=1f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 720 450 0 0 {name=l45 lab=casc_mid}
C {lab_pin.sym} 720 510 0 0 {name=l46 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1080 480 0 0 {name=Ccopyp C=1f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1080 450 0 0 {name=l47 lab=copy_p}
C {lab_pin.sym} 1080 510 0 0 {name=l48 lab=vss}
