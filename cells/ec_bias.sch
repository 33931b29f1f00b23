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
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=vbn}
C {lab_pin.sym} -20 0 0 1 {name=l2 lab=vbn}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {unit NMOS 2/1 diode sets vbn at 10 uA} 70 -40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 0 0 0 {name=Mstack w=2u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 -30 0 0 {name=l5 lab=ibias}
C {lab_pin.sym} 340 0 0 1 {name=l6 lab=ibias}
C {lab_pin.sym} 380 30 0 0 {name=l7 lab=vbn}
C {lab_pin.sym} 380 0 0 0 {name=l8 lab=vss}
T {2/1 stacked diode, gives the cascode gate at ibias} 430 -40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 0 0 0 {name=Mcopyp w=2u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 -30 0 0 {name=l9 lab=copy_p}
C {lab_pin.sym} 700 0 0 1 {name=l10 lab=vbn}
C {lab_pin.sym} 740 30 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 740 0 0 0 {name=l12 lab=vss}
T {unit NMOS 2/1 copies 10 uA into the PMOS diode} 790 -40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 0 0 0 {name=Mcascp w=2u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 -30 0 0 {name=l13 lab=vbp}
C {lab_pin.sym} 1060 0 0 1 {name=l14 lab=ibias}
C {lab_pin.sym} 1100 30 0 0 {name=l15 lab=copy_p}
C {lab_pin.sym} 1100 0 0 0 {name=l16 lab=vss}
T {2/1 cascode matches the stacked diode, so the copy sits at the diode's V_DS on every supply} 1150 -40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 160 0 0 {name=Mdiodep w=6u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 190 0 0 {name=l17 lab=vbp}
C {lab_pin.sym} -20 160 0 1 {name=l18 lab=vbp}
C {lab_pin.sym} 20 130 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 20 160 0 0 {name=l20 lab=vdd}
T {unit PMOS 6/1 diode sets vbp at 10 uA} 70 120 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 360 160 0 0 {name=Cvbn C=20f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 360 130 0 0 {name=l21 lab=vbn}
C {lab_pin.sym} 360 190 0 0 {name=l22 lab=vss}
T {WIRE LOAD} 430 120 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 720 160 0 0 {name=Cvbp C=20f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 720 130 0 0 {name=l23 lab=vbp}
C {lab_pin.sym} 720 190 0 0 {name=l24 lab=vss}
