v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {BENCH CURRENT} 140 140 0 0 0.3 0.3 {}
T {PMOS LINE} 640 140 0 0 0.3 0.3 {}
T {CASCODE BIAS} 940 140 0 0 0.3 0.3 {}
T {WIRE LOADS} 140 780 0 0 0.3 0.3 {}
T {NOTES
The 10 uA bench current runs into one unit diode, so no mirror error lies between the bench and the
unit devices of the other cells. Every block takes vbn and vbp as the gates of unit devices
(NMOS 2/1, PMOS 6/1).
Rlink and Clink keep pin noise and the tester's routing off vbn. Rlink carries no DC current.
The copy's cascode holds copy_p at about the diode's V_DS on every supply, so vbp carries 10 uA.
The cascode branch and the PMOS line feed each other and could both rest at zero. Mstart, a
0.15/10 PMOS that is always on, starts casc_bias and adds well under 1 uA.
The wire loads stand for the planned routes while the cell is undrawn.} 100 980 0 0 0.2 0.2 {}
C {iopin.sym} 100 100 0 1 {name=p1 lab=vdd}
C {iopin.sym} 100 720 0 1 {name=p2 lab=vss}
C {iopin.sym} 100 300 0 1 {name=p3 lab=ibias}
C {iopin.sym} 600 720 0 0 {name=p4 lab=vbn}
C {iopin.sym} 900 160 0 0 {name=p5 lab=vbp}
N 100 300 220 300 {lab=ibias}
N 220 300 220 440 {lab=ibias}
N 220 440 220 470 {lab=ibias}
N 180 500 180 440 {lab=ibias}
N 180 440 220 440 {lab=ibias}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 500 0 0 {name=Mdioden w=2u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 530 0 0 {name=l1 lab=vss}
C {lab_pin.sym} 220 500 0 0 {name=l2 lab=vss}
T {unit 2/1 diode} 230 510 0 0 0.2 0.2 {}
N 220 300 400 300 {lab=ibias}
N 400 300 400 370 {lab=ibias}
C {sg13g2_pr/rsil.sym} 400 400 0 0 {name=Rlink body=vss w=0.5u l=20u m=1 b=0 model=rsil spiceprefix=X}
T {20/0.5 rsil} 410 390 0 0 0.2 0.2 {}
N 400 430 400 560 {lab=vbn}
N 400 560 500 560 {lab=vbn}
N 500 560 600 560 {lab=vbn}
N 600 560 680 560 {lab=vbn}
N 500 560 500 570 {lab=vbn}
N 600 560 600 720 {lab=vbn}
N 680 560 680 600 {lab=vbn}
C {sg13g2_pr/cap_cmim.sym} 500 600 0 0 {name=Clink w=10u l=10u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 500 630 0 0 {name=l3 lab=vss}
T {10x10 cmim} 510 610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 600 0 0 {name=Mcopyp w=2u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 630 0 0 {name=l4 lab=vss}
C {lab_pin.sym} 720 600 0 0 {name=l5 lab=vss}
T {unit 2/1, copies 10 uA} 730 610 0 0 0.2 0.2 {}
N 720 480 720 570 {lab=copy_p}
C {lab_pin.sym} 720 520 0 0 {name=l31 lab=copy_p}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 450 0 0 {name=Mcascp w=2u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 450 0 1 {name=l6 lab=casc_bias}
C {lab_pin.sym} 720 450 0 0 {name=l7 lab=vss}
T {2/1 cascode} 730 460 0 0 0.2 0.2 {}
N 720 280 720 340 {lab=vbp}
N 720 340 720 420 {lab=vbp}
N 680 250 680 340 {lab=vbp}
N 680 340 720 340 {lab=vbp}
N 720 340 900 340 {lab=vbp}
N 900 340 900 250 {lab=vbp}
N 900 250 980 250 {lab=vbp}
N 900 250 900 160 {lab=vbp}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 250 0 0 {name=Mdiodep w=6u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 220 0 0 {name=l8 lab=vdd}
C {lab_pin.sym} 720 250 0 0 {name=l9 lab=vdd}
T {unit 6/1 diode} 730 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 250 0 0 {name=Mcascbase w=6u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 220 0 0 {name=l10 lab=vdd}
C {lab_pin.sym} 1020 250 0 0 {name=l11 lab=vdd}
T {unit 6/1} 1030 260 0 0 0.2 0.2 {}
N 1020 280 1020 360 {lab=casc_bias}
N 1020 360 1020 400 {lab=casc_bias}
N 1020 400 1020 420 {lab=casc_bias}
N 980 450 980 400 {lab=casc_bias}
N 980 400 1020 400 {lab=casc_bias}
N 1020 360 1220 360 {lab=casc_bias}
N 1220 280 1220 360 {lab=casc_bias}
C {lab_pin.sym} 1100 360 0 0 {name=l12 lab=casc_bias}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 450 0 0 {name=Mcascstack w=2u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 450 0 0 {name=l13 lab=vss}
T {unit 2/1 diode} 1030 460 0 0 0.2 0.2 {}
N 1020 480 1020 530 {lab=casc_mid}
N 1020 530 1020 570 {lab=casc_mid}
C {lab_pin.sym} 1020 550 0 0 {name=l32 lab=casc_mid}
N 980 600 980 530 {lab=casc_mid}
N 980 530 1020 530 {lab=casc_mid}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 600 0 0 {name=Mcascdiode w=2u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 630 0 0 {name=l14 lab=vss}
C {lab_pin.sym} 1020 600 0 0 {name=l15 lab=vss}
T {unit 2/1 diode} 1030 610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 250 0 0 {name=Mstart w=0.15u l=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 250 0 1 {name=l16 lab=vss}
C {lab_pin.sym} 1220 220 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 1220 250 0 0 {name=l18 lab=vdd}
T {0.15/10 start-up, always on} 1230 260 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 200 860 0 0 {name=Cvbn C=20f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 200 830 0 0 {name=l19 lab=vbn}
C {lab_pin.sym} 200 890 0 0 {name=l20 lab=vss}
T {to every block, 20f} 210 870 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 400 860 0 0 {name=Cvbp C=20f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 400 830 0 0 {name=l21 lab=vbp}
C {lab_pin.sym} 400 890 0 0 {name=l22 lab=vss}
T {to every block, 20f} 410 870 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 600 860 0 0 {name=Cibias C=2f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 600 830 0 0 {name=l23 lab=ibias}
C {lab_pin.sym} 600 890 0 0 {name=l24 lab=vss}
T {pin to diode, 2f} 610 870 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 800 860 0 0 {name=Ccascbias C=1f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 800 830 0 0 {name=l25 lab=casc_bias}
C {lab_pin.sym} 800 890 0 0 {name=l26 lab=vss}
T {1f} 810 870 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1000 860 0 0 {name=Ccascmid C=1f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1000 830 0 0 {name=l27 lab=casc_mid}
C {lab_pin.sym} 1000 890 0 0 {name=l28 lab=vss}
T {1f} 1010 870 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1200 860 0 0 {name=Ccopyp C=1f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1200 830 0 0 {name=l29 lab=copy_p}
C {lab_pin.sym} 1200 890 0 0 {name=l30 lab=vss}
T {1f} 1210 870 0 0 0.2 0.2 {}
