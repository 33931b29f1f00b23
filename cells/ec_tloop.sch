v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 40 0 0 {name=p2 lab=vss}
C {iopin.sym} -200 80 0 0 {name=p3 lab=test_en}
C {iopin.sym} -200 120 0 0 {name=p4 lab=inp}
C {iopin.sym} -200 160 0 0 {name=p5 lab=ref}
C {iopin.sym} -200 200 0 0 {name=p6 lab=outb}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=Men_p w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=test_enb}
C {lab_pin.sym} -20 0 0 1 {name=l2 lab=test_en}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {minimum length, drives only the two PMOS gates} 70 -40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 0 0 0 {name=Men_n w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 -30 0 0 {name=l5 lab=test_enb}
C {lab_pin.sym} 340 0 0 1 {name=l6 lab=test_en}
C {lab_pin.sym} 380 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 380 0 0 0 {name=l8 lab=vss}
T {minimum length} 430 -40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 0 0 0 {name=Mdrive_n w=10u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 -30 0 0 {name=l9 lab=outb}
C {lab_pin.sym} 700 0 0 1 {name=l10 lab=test_en}
C {lab_pin.sym} 740 30 0 0 {name=l11 lab=drive}
C {lab_pin.sym} 740 0 0 0 {name=l12 lab=vss}
T {10/1 stays under 1 kohm at 0.55 V at ss, small against R1. A 20/2 gate would add about 1 pF of channel at drive and slow the edge at x by 0.7 ns} 790 -40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 0 0 0 {name=Mdrive_p w=10u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 30 0 0 {name=l13 lab=outb}
C {lab_pin.sym} 1060 0 0 1 {name=l14 lab=test_enb}
C {lab_pin.sym} 1100 -30 0 0 {name=l15 lab=drive}
C {lab_pin.sym} 1100 0 0 0 {name=l16 lab=vdd}
T {10/1, matched to the NMOS, carries the current when outb is high} 1150 -40 0 0 0.15 0.15 {}
C {sg13g2_pr/rsil.sym} 0 160 0 0 {name=R1 body=vss w=0.5u l=100u b=19 m=1 model=rsil spiceprefix=X}
C {lab_pin.sym} 0 130 0 0 {name=l17 lab=drive}
C {lab_pin.sym} 0 190 0 0 {name=l18 lab=x}
T {R1 about 27 kohm, 20 runs of 100 um, R2/(R1+R2) near 0.1} 70 120 0 0 0.15 0.15 {}
C {sg13g2_pr/rsil.sym} 360 160 0 0 {name=R2 body=vss w=0.5u l=110u b=1 m=1 model=rsil spiceprefix=X}
C {lab_pin.sym} 360 130 0 0 {name=l19 lab=x}
C {lab_pin.sym} 360 190 0 0 {name=l20 lab=ref}
T {R2 about 3 kohm, 2 runs of 110 um} 430 120 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 720 160 0 0 {name=Cx w=6u l=6u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 720 130 0 0 {name=l21 lab=x}
C {lab_pin.sym} 720 190 0 0 {name=l22 lab=vss}
T {6x6 um, about 55 fF, keeps the RC edge small against the comparator delay} 790 120 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 160 0 0 {name=Msense_n w=5u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 130 0 0 {name=l23 lab=x}
C {lab_pin.sym} 1060 160 0 1 {name=l24 lab=test_en}
C {lab_pin.sym} 1100 190 0 0 {name=l25 lab=inp}
C {lab_pin.sym} 1100 160 0 0 {name=l26 lab=vss}
T {5/0.5 instead of 20/2 because this gate carries no DC current, and the channel of a 20/2 pair would add about 1 pF at x. It is still under 1.4 kohm at 0.55 V at ss} 1150 120 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 320 0 0 {name=Msense_p w=5u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 350 0 0 {name=l27 lab=x}
C {lab_pin.sym} -20 320 0 1 {name=l28 lab=test_enb}
C {lab_pin.sym} 20 290 0 0 {name=l29 lab=inp}
C {lab_pin.sym} 20 320 0 0 {name=l30 lab=vdd}
T {5/0.5, matched to the NMOS} 70 280 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 360 320 0 0 {name=Cw_drive C=3f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 360 290 0 0 {name=l31 lab=drive}
C {lab_pin.sym} 360 350 0 0 {name=l32 lab=vss}
T {WIRE LOAD} 430 280 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 720 320 0 0 {name=Cw_inp C=5f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 720 290 0 0 {name=l33 lab=inp}
C {lab_pin.sym} 720 350 0 0 {name=l34 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1080 320 0 0 {name=Cw_test_enb C=1f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1080 290 0 0 {name=l35 lab=test_enb}
C {lab_pin.sym} 1080 350 0 0 {name=l36 lab=vss}
T {local nets, about 10 um} 1150 280 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 0 480 0 0 {name=Cw_x C=2f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 0 450 0 0 {name=l37 lab=x}
C {lab_pin.sym} 0 510 0 0 {name=l38 lab=vss}
