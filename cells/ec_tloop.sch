v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {LOOP GATE} 240 140 0 0 0.3 0.3 {}
T {DIVIDER} 560 140 0 0 0.3 0.3 {}
T {INPUT GATE} 940 140 0 0 0.3 0.3 {}
T {ENABLE INVERTER} 240 680 0 0 0.3 0.3 {}
T {WIRE LOADS} 640 680 0 0 0.3 0.3 {}
T {NOTES
With test_en high, outb drives x through R1 and x swings about 60 mV either side of ref, because
R2/(R1+R2) is near 0.1. The input gate then closes the comparator on x. With test_en low both gates
are open and x rests at ref through R2.
The loop gate is 10/1 rather than a 20/2 long-channel gate: it stays under 1 kohm at 0.55 V at the
slow corner, small against R1, and a 20/2 gate would add about 1 pF of channel at drive and slow the
edge at x by 0.7 ns.
The input gate carries no DC current, so 5/0.5 does. It stays under 1.4 kohm at 0.55 V at the slow
corner and keeps its channel off x.
Cx at 6x6 um (about 55 fF) keeps the RC edge small against the comparator delay.
The wire loads stand for the planned routes while the cell is undrawn.} 100 1080 0 0 0.2 0.2 {}
C {iopin.sym} 100 100 0 1 {name=p1 lab=vdd}
C {iopin.sym} 100 1000 0 1 {name=p2 lab=vss}
C {iopin.sym} 100 830 0 1 {name=p3 lab=test_en}
C {iopin.sym} 1250 400 0 0 {name=p4 lab=inp}
C {iopin.sym} 800 600 0 0 {name=p5 lab=ref}
C {iopin.sym} 100 400 0 1 {name=p6 lab=outb}
N 100 400 320 400 {lab=outb}
N 320 330 320 400 {lab=outb}
N 320 400 320 470 {lab=outb}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 300 0 0 {name=Mdrive_p w=10u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 300 0 1 {name=l1 lab=test_enb}
C {lab_pin.sym} 320 300 0 0 {name=l2 lab=vdd}
T {10/1} 330 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 500 0 0 {name=Mdrive_n w=10u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 500 0 1 {name=l3 lab=test_en}
C {lab_pin.sym} 320 500 0 0 {name=l4 lab=vss}
T {10/1, under 1 kohm at ss} 330 510 0 0 0.2 0.2 {}
N 320 270 320 220 {lab=drive}
N 320 220 420 220 {lab=drive}
N 320 530 320 580 {lab=drive}
N 320 580 420 580 {lab=drive}
N 420 220 420 580 {lab=drive}
N 420 220 600 220 {lab=drive}
C {lab_pin.sym} 500 220 0 0 {name=l24 lab=drive}
C {sg13g2_pr/rsil.sym} 600 250 0 0 {name=R1 body=vss w=0.5u l=100u b=19 m=1 model=rsil spiceprefix=X}
T {R1 20 x 100/0.5, about 27 kohm} 610 240 0 0 0.2 0.2 {}
N 600 280 600 400 {lab=x}
N 600 400 700 400 {lab=x}
N 700 400 800 400 {lab=x}
N 800 400 1020 400 {lab=x}
C {lab_pin.sym} 650 400 0 0 {name=l5 lab=x}
N 700 400 700 430 {lab=x}
C {sg13g2_pr/cap_cmim.sym} 700 460 0 0 {name=Cx w=6u l=6u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 700 490 0 0 {name=l6 lab=vss}
T {6x6} 710 470 0 0 0.2 0.2 {}
N 800 400 800 430 {lab=x}
C {sg13g2_pr/rsil.sym} 800 460 0 0 {name=R2 body=vss w=0.5u l=110u b=1 m=1 model=rsil spiceprefix=X}
T {R2 2 x 110/0.5, about 3 kohm} 810 470 0 0 0.2 0.2 {}
N 800 490 800 600 {lab=ref}
N 1020 330 1020 400 {lab=x}
N 1020 400 1020 470 {lab=x}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 300 0 0 {name=Msense_p w=5u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 300 0 1 {name=l7 lab=test_enb}
C {lab_pin.sym} 1020 300 0 0 {name=l8 lab=vdd}
T {5/0.5} 1030 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 500 0 0 {name=Msense_n w=5u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 500 0 1 {name=l9 lab=test_en}
C {lab_pin.sym} 1020 500 0 0 {name=l10 lab=vss}
T {5/0.5, under 1.4 kohm at ss} 1030 510 0 0 0.2 0.2 {}
N 1020 270 1020 220 {lab=inp}
N 1020 220 1120 220 {lab=inp}
N 1020 530 1020 580 {lab=inp}
N 1020 580 1120 580 {lab=inp}
N 1120 220 1120 400 {lab=inp}
N 1120 400 1120 580 {lab=inp}
N 1120 400 1250 400 {lab=inp}
N 100 830 280 830 {lab=test_en}
N 280 760 280 830 {lab=test_en}
N 280 830 280 900 {lab=test_en}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 760 0 0 {name=Men_p w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 730 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 320 760 0 0 {name=l12 lab=vdd}
T {1/0.13} 330 770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 900 0 0 {name=Men_n w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 930 0 0 {name=l13 lab=vss}
C {lab_pin.sym} 320 900 0 0 {name=l14 lab=vss}
T {0.5/0.13} 330 910 0 0 0.2 0.2 {}
N 320 790 320 830 {lab=test_enb}
N 320 830 320 870 {lab=test_enb}
N 320 830 460 830 {lab=test_enb}
C {lab_pin.sym} 460 830 0 0 {name=l15 lab=test_enb}
C {sg13g2_pr/cap_cpara.sym} 700 800 0 0 {name=Cw_drive C=3f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 700 770 0 0 {name=l16 lab=drive}
C {lab_pin.sym} 700 830 0 0 {name=l17 lab=vss}
T {wire 3f} 710 810 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 850 800 0 0 {name=Cw_inp C=5f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 850 770 0 0 {name=l18 lab=inp}
C {lab_pin.sym} 850 830 0 0 {name=l19 lab=vss}
T {wire 5f} 860 810 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1000 800 0 0 {name=Cw_test_enb C=1f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1000 770 0 0 {name=l20 lab=test_enb}
C {lab_pin.sym} 1000 830 0 0 {name=l21 lab=vss}
T {wire 1f} 1010 810 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1150 800 0 0 {name=Cw_x C=2f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1150 770 0 0 {name=l22 lab=x}
C {lab_pin.sym} 1150 830 0 0 {name=l23 lab=vss}
T {wire 2f} 1160 810 0 0 0.2 0.2 {}
