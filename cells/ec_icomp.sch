v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {DIFFERENCE MIRROR} 160 140 0 0 0.3 0.3 {}
T {TRAFF COMPARATOR} 1020 40 0 0 0.3 0.3 {}
T {NOTES
Receivers and copies are 1:1, so the full 15 uA of limited signal reaches sum. They are small
(2/0.5) because the chain gain makes their mismatch negligible and the decide nodes stay light.
The PMOS diode runs at 25 uA and is short so that the turn node stays small.
The clamps are source followers from cmp back onto sum. They are near minimum size because wider
followers load sum and cmp and slow the decision. The PMOS clamp has a well of its own tied to sum,
which avoids the body effect that would widen the dead band.
The inverter is starved by three bias units on each side, which caps the slewing current at 30 uA.
The standing current is far lower. Its small gates keep the sum node light.
The wire loads stand for the planned routes while the cell is undrawn. LVS leaves them out
(lvs_ignore=open).} 40 1000 0 0 0.2 0.2 {}
C {iopin.sym} 0 40 0 0 {name=p1 lab=vdd}
C {iopin.sym} 0 80 0 0 {name=p2 lab=vss}
C {iopin.sym} 0 120 0 0 {name=p3 lab=vbn}
C {iopin.sym} 0 160 0 0 {name=p4 lab=vbp}
C {iopin.sym} 0 300 0 1 {name=p5 lab=iip}
C {iopin.sym} 0 800 0 1 {name=p6 lab=iin}
C {iopin.sym} 1600 400 0 0 {name=p7 lab=cmp}
N 0 300 160 300 {lab=iip}
N 160 300 180 300 {lab=iip}
N 160 300 160 240 {lab=iip}
N 160 240 220 240 {lab=iip}
N 220 240 220 270 {lab=iip}
N 220 240 360 240 {lab=iip}
N 360 240 360 300 {lab=iip}
N 360 300 380 300 {lab=iip}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 300 0 0 {name=Mrcv_p w=2u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 330 0 0 {name=l1 lab=vss}
C {lab_pin.sym} 220 300 0 0 {name=l2 lab=vss}
T {2/0.5} 230 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 300 0 0 {name=Mcopy_p w=2u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 330 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 420 300 0 0 {name=l4 lab=vss}
T {2/0.5, 1:1} 430 340 0 0 0.2 0.2 {}
N 0 800 160 800 {lab=iin}
N 160 800 180 800 {lab=iin}
N 160 800 160 740 {lab=iin}
N 160 740 220 740 {lab=iin}
N 220 740 220 770 {lab=iin}
N 220 740 360 740 {lab=iin}
N 360 740 360 800 {lab=iin}
N 360 800 380 800 {lab=iin}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 800 0 0 {name=Mrcv_n w=2u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 830 0 0 {name=l5 lab=vss}
C {lab_pin.sym} 220 800 0 0 {name=l6 lab=vss}
T {2/0.5} 230 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 800 0 0 {name=Mcopy_n w=2u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 830 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 420 800 0 0 {name=l8 lab=vss}
T {2/0.5, 1:1} 430 840 0 0 0.2 0.2 {}
N 420 770 420 700 {lab=turn}
N 420 700 620 700 {lab=turn}
N 620 700 620 650 {lab=turn}
N 620 650 620 630 {lab=turn}
N 620 650 680 650 {lab=turn}
N 680 650 680 560 {lab=turn}
N 580 600 560 600 {lab=turn}
N 560 600 560 560 {lab=turn}
N 560 560 680 560 {lab=turn}
N 680 560 760 560 {lab=turn}
N 760 560 760 600 {lab=turn}
N 760 600 780 600 {lab=turn}
C {lab_pin.sym} 420 700 0 1 {name=l27 lab=turn}
N 680 650 680 690 {lab=turn}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 600 0 0 {name=Mturn_d w=6u l=0.25u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 570 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 620 600 0 0 {name=l10 lab=vdd}
T {6/0.25 ng=2} 480 500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 600 0 0 {name=Mturn_o w=6u l=0.25u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 570 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 820 600 0 0 {name=l12 lab=vdd}
T {6/0.25 ng=2, 1:1} 800 500 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 680 720 0 0 {name=Cw_turn C=2f model=cparasitic spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} 680 750 0 0 {name=l13 lab=vss}
T {wire 2f} 690 730 0 0 0.2 0.2 {}
N 420 270 420 200 {lab=sum}
N 420 200 1000 200 {lab=sum}
N 1000 200 1220 200 {lab=sum}
C {lab_pin.sym} 1220 200 0 0 {name=l28 lab=sum}
N 1000 200 1000 400 {lab=sum}
N 1000 400 1000 660 {lab=sum}
N 820 630 820 660 {lab=sum}
N 820 660 1000 660 {lab=sum}
N 1000 660 1000 690 {lab=sum}
N 1000 400 1020 400 {lab=sum}
N 1020 400 1060 400 {lab=sum}
N 1060 360 1060 400 {lab=sum}
N 1060 400 1060 440 {lab=sum}
N 1020 400 1020 470 {lab=sum}
N 1020 470 1060 470 {lab=sum}
N 1220 200 1220 300 {lab=sum}
N 1220 300 1280 300 {lab=sum}
N 1220 300 1220 500 {lab=sum}
N 1220 500 1280 500 {lab=sum}
C {sg13g2_pr/cap_cpara.sym} 1000 720 0 0 {name=Cw_sum C=3f model=cparasitic spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} 1000 750 0 0 {name=l14 lab=vss}
T {wire 3f} 1010 730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 330 0 1 {name=Mclamp_n w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 300 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 1060 330 0 1 {name=l16 lab=vss}
T {0.5/0.13} 1110 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 470 0 1 {name=Mclamp_p w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 500 0 1 {name=l17 lab=vss}
T {1/0.13, body on sum} 1110 500 0 0 0.2 0.2 {}
N 1100 330 1160 330 {lab=cmp}
N 1160 330 1160 400 {lab=cmp}
N 1160 400 1160 470 {lab=cmp}
N 1160 470 1100 470 {lab=cmp}
N 1160 400 1320 400 {lab=cmp}
N 1320 330 1320 400 {lab=cmp}
N 1320 400 1320 470 {lab=cmp}
N 1320 400 1450 400 {lab=cmp}
N 1450 400 1600 400 {lab=cmp}
N 1450 400 1450 430 {lab=cmp}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 300 0 0 {name=Minv_p w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 300 0 0 {name=l18 lab=vdd}
T {1/0.13} 1340 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 500 0 0 {name=Minv_n w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 500 0 0 {name=l19 lab=vss}
T {0.5/0.13} 1340 470 0 0 0.2 0.2 {}
N 1320 180 1320 230 {lab=supply_p}
N 1320 230 1320 270 {lab=supply_p}
C {lab_pin.sym} 1320 230 0 0 {name=l29 lab=supply_p}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 150 0 0 {name=Mstarve_p w=18u l=1u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 120 0 0 {name=l20 lab=vdd}
C {lab_pin.sym} 1320 150 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 1280 150 0 1 {name=l22 lab=vbp}
T {18/1 ng=3, three units} 1340 170 0 0 0.2 0.2 {}
N 1320 530 1320 580 {lab=supply_n}
N 1320 580 1320 620 {lab=supply_n}
C {lab_pin.sym} 1320 580 0 0 {name=l30 lab=supply_n}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 650 0 0 {name=Mstarve_n w=6u l=1u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 680 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 1320 650 0 0 {name=l24 lab=vss}
C {lab_pin.sym} 1280 650 0 1 {name=l25 lab=vbn}
T {6/1 ng=3, three units} 1340 610 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1450 460 0 0 {name=Cw_cmp C=2f model=cparasitic spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} 1450 490 0 0 {name=l26 lab=vss}
T {wire 2f} 1460 470 0 0 0.2 0.2 {}
T {WIRE LOADS} 560 -100 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 600 0 0 0 {name=Cw_iip C=2f model=cparasitic spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} 600 -30 0 0 {name=lw1 lab=iip}
C {lab_pin.sym} 600 30 0 0 {name=lw2 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 700 0 0 0 {name=Cw_iin C=2f model=cparasitic spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} 700 -30 0 0 {name=lw3 lab=iin}
C {lab_pin.sym} 700 30 0 0 {name=lw4 lab=vss}
T {receiver to copy, 20 um} 590 40 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 820 0 0 0 {name=Cw_supply_p C=1f model=cparasitic spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} 820 -30 0 0 {name=lw5 lab=supply_p}
C {lab_pin.sym} 820 30 0 0 {name=lw6 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 920 0 0 0 {name=Cw_supply_n C=1f model=cparasitic spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} 920 -30 0 0 {name=lw7 lab=supply_n}
C {lab_pin.sym} 920 30 0 0 {name=lw8 lab=vss}
T {starved supplies, 10 um} 810 40 0 0 0.15 0.15 {}
