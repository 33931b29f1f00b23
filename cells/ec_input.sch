v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {P PAIR} 160 40 0 0 0.3 0.3 {}
T {N PAIR} 460 1000 0 0 0.3 0.3 {}
T {FOLDED SUMMING} 960 40 0 0 0.3 0.3 {}
T {NOTES
Both pairs run in weak inversion at about 19 uA a side (gm/I of 24 to 26 at tt). The N pair is 25/0.25 and the
P pair 57.5/0.25, 6.25 and 14 um2 for offset. The P pair has its own well tied to tail_p, so body
effect does not eat the overlap.
Each tail is four bias units behind a cascode, because the fold compensation cannot see a tail current
that rises with the common mode. Four units instead of two double the stage's gm, which divides every
offset behind it and raises the 3 mV signal at every node of the chain. The cascodes are wide
(16/0.15 and 11.2/0.15), and at four units they sit in triode wherever both pairs conduct, which the
headroom bench reports.
The switches are a quarter of a pair device with a quarter-size replica in their gate bias, so the
switch point is unchanged and the tail nodes carry less capacitance. A switch steers its pair's tail
into the Wilson loop of the other side once the common mode leaves that pair's range.
The fold sources are 22/0.35 in five fingers (about 93 uA at mid range, tt) and the sinks 10.6/1 in
four (about 53 uA), which puts about 39 uA of common mode on the receiver. Their drains, with the
common-gate devices' and the DAC's returns, are the input stage's output capacitance on the fold
nodes, and that output and the first receiver make the largest share of the delay spread at 85 C on
1.14 V, so both are short for their W/L: 62/1 sources and 21.2/2 sinks gave 1.86 ns at ss there.
Short devices raise the Vt mismatch; the offset row holds with them. The sinks' W/L saturates them at ss
and 0.15 V.
The common-gate devices are minimum length and 4 um wide, since their drains are a third of the
receiver node of the chain. PMOS 4/0.15 in two fingers carries about 78 uA and NMOS 4/0.15 about
29 uA at mid range, and their gate replicas shrank with them to keep the density.} 40 2800 0 0 0.2 0.2 {}
C {iopin.sym} 40 1050 0 1 {name=p1 lab=vdd}
C {iopin.sym} 40 1200 0 1 {name=p2 lab=vss}
C {iopin.sym} 60 560 0 1 {name=p3 lab=inp}
C {iopin.sym} 60 600 0 1 {name=p4 lab=ref}
C {iopin.sym} 40 1100 0 1 {name=p5 lab=vbn}
C {iopin.sym} 40 1150 0 1 {name=p6 lab=vbp}
C {iopin.sym} 1120 400 0 0 {name=p7 lab=iop}
C {iopin.sym} 1500 400 0 0 {name=p8 lab=ion}
C {iopin.sym} 1120 230 0 0 {name=p9 lab=trim_p}
C {iopin.sym} 1500 250 0 0 {name=p10 lab=trim_n}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 160 0 0 {name=Mtailp w=24u l=1u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 130 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 320 160 0 0 {name=l4 lab=vdd}
C {lab_pin.sym} 280 160 0 1 {name=l5 lab=vbp}
T {four units, 40 uA} 330 170 0 0 0.2 0.2 {}
N 320 190 320 210 {lab=tail_p_source}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 240 0 0 {name=Mtailpcasc w=11.2u l=0.15u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 240 0 0 {name=l6 lab=vdd}
C {lab_pin.sym} 280 240 0 1 {name=l7 lab=vcg_p}
T {11.2/0.15 cascode} 330 250 0 0 0.2 0.2 {}
N 320 270 320 300 {lab=tail_p}
N 220 300 320 300 {lab=tail_p}
N 320 300 440 300 {lab=tail_p}
N 440 300 620 300 {lab=tail_p}
N 220 300 220 330 {lab=tail_p}
N 440 300 440 330 {lab=tail_p}
N 620 300 620 330 {lab=tail_p}
C {lab_pin.sym} 540 300 0 0 {name=l8 lab=tail_p}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 360 0 0 {name=Mpinp w=57.5u l=0.25u ng=23 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 360 0 0 {name=l9 lab=tail_p}
T {57.5/0.25} 230 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 360 0 0 {name=Mpref w=57.5u l=0.25u ng=23 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 360 0 0 {name=l10 lab=tail_p}
T {57.5/0.25} 450 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 360 0 0 {name=Mswp w=28.75u l=0.25u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 360 0 0 {name=l11 lab=tail_p}
C {lab_pin.sym} 580 360 0 1 {name=l12 lab=vsw_p}
C {lab_pin.sym} 620 390 0 0 {name=l13 lab=switch_p}
T {28.75/0.25 switch} 630 370 0 0 0.2 0.2 {}
N 60 560 180 560 {lab=inp}
N 180 360 180 560 {lab=inp}
N 180 560 180 760 {lab=inp}
N 60 600 400 600 {lab=ref}
N 400 360 400 600 {lab=ref}
N 400 600 400 760 {lab=ref}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 760 0 0 {name=Mninp w=25u l=0.25u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 760 0 0 {name=l14 lab=vss}
T {25/0.25} 230 770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 760 0 0 {name=Mnref w=25u l=0.25u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 760 0 0 {name=l15 lab=vss}
T {25/0.25} 450 770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 760 0 0 {name=Mswn w=12.5u l=0.25u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 760 0 0 {name=l16 lab=vss}
C {lab_pin.sym} 580 760 0 1 {name=l17 lab=vsw_n}
C {lab_pin.sym} 620 730 0 0 {name=l18 lab=switch_n}
T {12.5/0.25 switch} 630 770 0 0 0.2 0.2 {}
N 220 790 220 820 {lab=tail_n}
N 440 790 440 820 {lab=tail_n}
N 620 790 620 820 {lab=tail_n}
N 220 820 320 820 {lab=tail_n}
N 320 820 440 820 {lab=tail_n}
N 440 820 620 820 {lab=tail_n}
N 320 820 320 850 {lab=tail_n}
C {lab_pin.sym} 540 820 0 0 {name=l19 lab=tail_n}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 880 0 0 {name=Mtailncasc w=16u l=0.15u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 880 0 0 {name=l20 lab=vss}
C {lab_pin.sym} 280 880 0 1 {name=l21 lab=vcg_n}
T {16/0.15 cascode} 330 890 0 0 0.2 0.2 {}
N 320 910 320 930 {lab=tail_n_source}
C {lab_pin.sym} 320 920 0 0 {name=l22 lab=tail_n_source}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 960 0 0 {name=Mtailn w=8u l=1u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 990 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 320 960 0 0 {name=l24 lab=vss}
C {lab_pin.sym} 280 960 0 1 {name=l25 lab=vbn}
T {four units, 40 uA} 330 970 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 200 0 0 {name=l26 lab=tail_p_source}
N 440 730 440 680 {lab=trim_p}
N 440 680 760 680 {lab=trim_p}
N 760 680 760 230 {lab=trim_p}
N 760 230 1020 230 {lab=trim_p}
N 220 730 220 700 {lab=trim_n}
N 220 700 840 700 {lab=trim_n}
N 840 700 840 250 {lab=trim_n}
N 840 250 1320 250 {lab=trim_n}
N 440 390 440 440 {lab=fold_dn_p}
N 440 440 700 440 {lab=fold_dn_p}
N 700 440 700 570 {lab=fold_dn_p}
N 700 570 1020 570 {lab=fold_dn_p}
N 220 390 220 460 {lab=fold_dn_n}
N 220 460 880 460 {lab=fold_dn_n}
N 880 460 880 590 {lab=fold_dn_n}
N 880 590 1320 590 {lab=fold_dn_n}
C {lab_pin.sym} 760 400 0 0 {name=l27 lab=trim_p}
C {lab_pin.sym} 840 400 0 0 {name=l28 lab=trim_n}
C {lab_pin.sym} 600 440 0 0 {name=l29 lab=fold_dn_p}
C {lab_pin.sym} 600 460 0 0 {name=l30 lab=fold_dn_n}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 160 0 0 {name=Mfoldup_p w=22u l=0.35u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 130 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} 1020 160 0 0 {name=l32 lab=vdd}
C {lab_pin.sym} 980 160 0 1 {name=l33 lab=fold_bias_p}
T {22/0.35 ng=5} 1030 170 0 0 0.2 0.2 {}
N 1020 190 1020 230 {lab=trim_p}
N 1020 230 1020 270 {lab=trim_p}
N 1020 230 1120 230 {lab=trim_p}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 300 0 0 {name=Mcgp_p w=4u l=0.15u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 300 0 0 {name=l34 lab=vdd}
C {lab_pin.sym} 980 300 0 1 {name=l35 lab=vcg_p}
T {4/0.15 ng=2} 1030 310 0 0 0.2 0.2 {}
N 1020 330 1020 400 {lab=iop}
N 1020 400 1020 470 {lab=iop}
N 1020 400 1120 400 {lab=iop}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 500 0 0 {name=Mcgn_p w=4u l=0.15u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 500 0 0 {name=l36 lab=vss}
C {lab_pin.sym} 980 500 0 1 {name=l37 lab=vcg_n}
T {4/0.15 ng=2} 1030 510 0 0 0.2 0.2 {}
N 1020 530 1020 570 {lab=fold_dn_p}
N 1020 570 1020 610 {lab=fold_dn_p}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 640 0 0 {name=Mfolddn_p w=10.6u l=1u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 670 0 0 {name=l38 lab=vss}
C {lab_pin.sym} 1020 640 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 980 640 0 1 {name=l40 lab=fold_bias_n}
T {10.6/1 ng=4} 1030 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 160 0 0 {name=Mfoldup_n w=22u l=0.35u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 130 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 1320 160 0 0 {name=l42 lab=vdd}
C {lab_pin.sym} 1280 160 0 1 {name=l43 lab=fold_bias_p}
T {22/0.35 ng=5} 1330 170 0 0 0.2 0.2 {}
N 1320 190 1320 250 {lab=trim_n}
N 1320 250 1320 270 {lab=trim_n}
N 1320 250 1500 250 {lab=trim_n}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 300 0 0 {name=Mcgp_n w=4u l=0.15u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 300 0 0 {name=l44 lab=vdd}
C {lab_pin.sym} 1280 300 0 1 {name=l45 lab=vcg_p}
T {4/0.15 ng=2} 1330 310 0 0 0.2 0.2 {}
N 1320 330 1320 400 {lab=ion}
N 1320 400 1320 470 {lab=ion}
N 1320 400 1500 400 {lab=ion}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 500 0 0 {name=Mcgn_n w=4u l=0.15u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 500 0 0 {name=l46 lab=vss}
C {lab_pin.sym} 1280 500 0 1 {name=l47 lab=vcg_n}
T {4/0.15 ng=2} 1330 510 0 0 0.2 0.2 {}
N 1320 530 1320 590 {lab=fold_dn_n}
N 1320 590 1320 610 {lab=fold_dn_n}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 640 0 0 {name=Mfolddn_n w=10.6u l=1u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 670 0 0 {name=l48 lab=vss}
C {lab_pin.sym} 1320 640 0 0 {name=l49 lab=vss}
C {lab_pin.sym} 1280 640 0 1 {name=l50 lab=fold_bias_n}
T {10.6/1 ng=4} 1330 650 0 0 0.2 0.2 {}
T {WILSON, P SIDE} 160 1060 0 0 0.3 0.3 {}
T {Level-shifted four-transistor Wilson. The mirror gates sit one
shift-diode V_SG below wilson_p, so wilson_p is only 0.1 to 0.2 V
below vdd and Mwilpc can feed tail_p up to about 0.95 V at ss. The
shift diode runs on a half unit (two units in series) that Mwilpret
takes back out at wilson_pz, so the mirror stays 1:1. The fold-bias
copies hang on wilson_pz beside Mwilpd, and Mwilpbal balances their
share.} 160 1660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1200 0 0 {name=Mwilpa w=6u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1170 0 0 {name=l101 lab=vdd}
C {lab_pin.sym} 220 1200 0 0 {name=l102 lab=vdd}
T {6/0.5} 230 1210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 1200 0 0 {name=Mwilpb w=6u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 1170 0 0 {name=l103 lab=vdd}
C {lab_pin.sym} 520 1200 0 0 {name=l104 lab=vdd}
T {6/0.5} 530 1210 0 0 0.2 0.2 {}
N 180 1200 180 1130 {lab=wilson_pg}
N 180 1130 480 1130 {lab=wilson_pg}
N 480 1130 480 1200 {lab=wilson_pg}
N 480 1130 800 1130 {lab=wilson_pg}
N 800 1130 800 1380 {lab=wilson_pg}
C {lab_pin.sym} 640 1130 0 0 {name=l105 lab=wilson_pg}
N 220 1230 220 1280 {lab=wilson_pz}
N 220 1280 220 1330 {lab=wilson_pz}
C {lab_pin.sym} 220 1280 0 0 {name=l106 lab=wilson_pz}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1360 0 0 {name=Mwilpd w=48u l=0.5u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1360 0 0 {name=l107 lab=vdd}
T {48/0.5 diode} 230 1370 0 0 0.2 0.2 {}
N 180 1360 180 1420 {lab=switch_n}
N 180 1420 220 1420 {lab=switch_n}
N 220 1390 220 1420 {lab=switch_n}
N 220 1420 400 1420 {lab=switch_n}
N 400 1420 480 1420 {lab=switch_n}
N 480 1420 480 1360 {lab=switch_n}
C {lab_pin.sym} 300 1420 0 0 {name=l108 lab=switch_n}
C {sg13g2_pr/sg13_lv_pmos.sym} 380 1300 0 0 {name=Mwilpbal w=3.9u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 400 1300 0 0 {name=l109 lab=vdd}
T {3.9/0.5} 300 1240 0 0 0.2 0.2 {}
N 400 1270 520 1270 {lab=wilson_p}
N 400 1330 400 1350 {lab=switch_n}
N 400 1350 400 1420 {lab=switch_n}
N 360 1300 360 1350 {lab=switch_n}
N 360 1350 400 1350 {lab=switch_n}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 1360 0 0 {name=Mwilpc w=48u l=0.5u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 1360 0 0 {name=l110 lab=vdd}
C {lab_pin.sym} 520 1390 0 0 {name=l111 lab=tail_p}
T {48/0.5 output} 530 1370 0 0 0.2 0.2 {}
N 520 1230 520 1270 {lab=wilson_p}
N 520 1270 520 1330 {lab=wilson_p}
N 520 1270 720 1270 {lab=wilson_p}
C {lab_pin.sym} 620 1270 0 0 {name=l112 lab=wilson_p}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 1300 0 0 {name=Mwilpshift w=24u l=0.25u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 1300 0 0 {name=l113 lab=wilson_p}
T {24/0.25 shift} 730 1310 0 0 0.2 0.2 {}
N 720 1330 720 1380 {lab=wilson_pg}
N 680 1300 680 1380 {lab=wilson_pg}
N 680 1380 720 1380 {lab=wilson_pg}
N 720 1380 800 1380 {lab=wilson_pg}
N 720 1380 720 1430 {lab=wilson_pg}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1460 0 0 {name=Mwilpsink w=2u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 1460 0 0 {name=l114 lab=vss}
C {lab_pin.sym} 680 1460 0 1 {name=l115 lab=vbn}
T {half unit} 730 1470 0 0 0.2 0.2 {}
N 720 1490 720 1530 {lab=wilson_pg_half}
C {lab_pin.sym} 720 1510 0 0 {name=l116 lab=wilson_pg_half}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1560 0 0 {name=Mwilpsinklow w=2u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 1590 0 0 {name=l117 lab=vss}
C {lab_pin.sym} 720 1560 0 0 {name=l118 lab=vss}
C {lab_pin.sym} 680 1560 0 1 {name=l119 lab=vbn}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1500 0 0 {name=Mwilpret w=2u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1470 0 0 {name=l120 lab=wilson_pz}
C {lab_pin.sym} 220 1500 0 0 {name=l121 lab=vss}
C {lab_pin.sym} 180 1500 0 1 {name=l122 lab=vbn}
T {half-unit return} 230 1510 0 0 0.2 0.2 {}
N 220 1530 220 1570 {lab=wilson_pz_half}
C {lab_pin.sym} 220 1550 0 0 {name=l123 lab=wilson_pz_half}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1600 0 0 {name=Mwilpretlow w=2u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1630 0 0 {name=l124 lab=vss}
C {lab_pin.sym} 220 1600 0 0 {name=l125 lab=vss}
C {lab_pin.sym} 180 1600 0 1 {name=l126 lab=vbn}
T {WILSON, N SIDE} 960 1060 0 0 0.3 0.3 {}
T {Same scheme, wilson_n sits 0.05 to 0.16 V above vss. The
output and its diode are 32/1, L = 1 um for DIBL.} 960 1660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 950 1160 0 0 {name=Mwilnrethigh w=6u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 970 1130 0 0 {name=l201 lab=vdd}
C {lab_pin.sym} 970 1160 0 0 {name=l202 lab=vdd}
C {lab_pin.sym} 930 1160 0 1 {name=l203 lab=vbp}
N 970 1190 970 1210 {lab=wilson_nz_half}
C {lab_pin.sym} 970 1200 0 0 {name=l204 lab=wilson_nz_half}
C {sg13g2_pr/sg13_lv_pmos.sym} 950 1240 0 0 {name=Mwilnret w=6u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 970 1240 0 0 {name=l205 lab=vdd}
C {lab_pin.sym} 930 1240 0 1 {name=l206 lab=vbp}
C {lab_pin.sym} 970 1270 0 0 {name=l207 lab=wilson_nz}
T {half-unit return} 870 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1160 0 0 {name=Mwilnsourcehigh w=6u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 1130 0 0 {name=l208 lab=vdd}
C {lab_pin.sym} 1520 1160 0 0 {name=l209 lab=vdd}
C {lab_pin.sym} 1480 1160 0 1 {name=l210 lab=vbp}
N 1520 1190 1520 1210 {lab=wilson_ng_half}
C {lab_pin.sym} 1520 1200 0 0 {name=l211 lab=wilson_ng_half}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1240 0 0 {name=Mwilnsource w=6u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 1240 0 0 {name=l212 lab=vdd}
C {lab_pin.sym} 1480 1240 0 1 {name=l213 lab=vbp}
T {half unit} 1530 1250 0 0 0.2 0.2 {}
N 1520 1270 1520 1330 {lab=wilson_ng}
N 1520 1330 1520 1370 {lab=wilson_ng}
N 1480 1400 1480 1330 {lab=wilson_ng}
N 1480 1330 1520 1330 {lab=wilson_ng}
N 1520 1330 1600 1330 {lab=wilson_ng}
N 1600 1330 1600 1600 {lab=wilson_ng}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1400 0 0 {name=Mwilnshift w=24u l=0.25u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1400 0 0 {name=l214 lab=vss}
T {24/0.25 shift} 1530 1410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 1360 0 0 {name=Mwilnd w=32u l=1u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 1360 0 0 {name=l215 lab=vss}
T {32/1 diode} 1130 1370 0 0 0.2 0.2 {}
N 1080 1360 1080 1300 {lab=switch_p}
N 1080 1300 1120 1300 {lab=switch_p}
N 1120 1300 1120 1330 {lab=switch_p}
N 1120 1300 1280 1300 {lab=switch_p}
N 1280 1300 1280 1360 {lab=switch_p}
C {lab_pin.sym} 1200 1300 0 0 {name=l216 lab=switch_p}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 1360 0 0 {name=Mwilnc w=32u l=1u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 1360 0 0 {name=l217 lab=vss}
C {lab_pin.sym} 1320 1330 0 0 {name=l218 lab=tail_n}
T {32/1 output} 1330 1370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1450 0 0 {name=Mwilnbal w=2.6u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1420 0 0 {name=l219 lab=switch_p}
C {lab_pin.sym} 1180 1450 0 1 {name=l220 lab=switch_p}
C {lab_pin.sym} 1220 1480 0 0 {name=l221 lab=wilson_n}
C {lab_pin.sym} 1220 1450 0 0 {name=l222 lab=vss}
T {2.6/1} 1150 1490 0 0 0.2 0.2 {}
N 1120 1390 1120 1440 {lab=wilson_nz}
N 1120 1440 1120 1490 {lab=wilson_nz}
C {lab_pin.sym} 1120 1440 0 0 {name=l223 lab=wilson_nz}
N 1320 1390 1320 1430 {lab=wilson_n}
N 1320 1430 1320 1490 {lab=wilson_n}
N 1320 1430 1520 1430 {lab=wilson_n}
C {lab_pin.sym} 1420 1430 0 0 {name=l224 lab=wilson_n}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 1520 0 0 {name=Mwilna w=4u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 1550 0 0 {name=l225 lab=vss}
C {lab_pin.sym} 1120 1520 0 0 {name=l226 lab=vss}
T {4/0.5} 1130 1530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 1520 0 0 {name=Mwilnb w=4u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 1550 0 0 {name=l227 lab=vss}
C {lab_pin.sym} 1320 1520 0 0 {name=l228 lab=vss}
T {4/0.5} 1330 1530 0 0 0.2 0.2 {}
N 1080 1520 1080 1600 {lab=wilson_ng}
N 1080 1600 1280 1600 {lab=wilson_ng}
N 1280 1600 1280 1520 {lab=wilson_ng}
N 1280 1600 1600 1600 {lab=wilson_ng}
C {lab_pin.sym} 1440 1600 0 0 {name=l229 lab=wilson_ng}
T {FOLD BIAS, SOURCES} 160 1720 0 0 0.3 0.3 {}
T {The diode carries its 10 uA base plus copies of the switch
currents, so each fold source follows the N pair's own
current and the PMOS common-gate current stays near 78 uA.
The base cascode sits on casc_n and the diode behind a
cascode on vcg_p, so both work at the V_DS of the devices
they copy. The fold sources multiply any base error
tenfold. Mfbpsub removes about s_n/16 and the two 4.4/1
in series add about s_p/16. A single 2.2/1 moved by -20 to
+25 % over corners, because its narrow finger does not
track the 4 um fingers.} 60 2160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1800 0 0 {name=Mfbpdiode w=2.1u l=0.35u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1770 0 0 {name=l301 lab=vdd}
C {lab_pin.sym} 220 1800 0 0 {name=l302 lab=vdd}
T {2.1/0.35 diode, 1:10.5} 230 1810 0 0 0.2 0.2 {}
N 220 1830 220 1850 {lab=fold_ref_p}
C {lab_pin.sym} 220 1840 0 0 {name=l303 lab=fold_ref_p}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1880 0 0 {name=Mfbpcasc w=1.6u l=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1880 0 0 {name=l304 lab=vdd}
C {lab_pin.sym} 180 1880 0 1 {name=l305 lab=vcg_p}
T {1.6/0.15} 230 1890 0 0 0.2 0.2 {}
N 180 1800 120 1800 {lab=fold_bias_p}
N 120 1800 120 1960 {lab=fold_bias_p}
N 120 1960 220 1960 {lab=fold_bias_p}
N 220 1910 220 1960 {lab=fold_bias_p}
N 220 1960 220 1990 {lab=fold_bias_p}
N 220 1960 420 1960 {lab=fold_bias_p}
N 420 1960 560 1960 {lab=fold_bias_p}
C {lab_pin.sym} 320 1960 0 0 {name=l306 lab=fold_bias_p}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 2020 0 0 {name=Mfbpbasecasc w=2u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 2020 0 0 {name=l307 lab=vss}
C {lab_pin.sym} 180 2020 0 1 {name=l308 lab=casc_n}
T {2/1} 230 2030 0 0 0.2 0.2 {}
N 220 2050 220 2070 {lab=base_up}
C {lab_pin.sym} 220 2060 0 0 {name=l309 lab=base_up}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 2100 0 0 {name=Mfbpbase w=2u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 2130 0 0 {name=l310 lab=vss}
C {lab_pin.sym} 220 2100 0 0 {name=l311 lab=vss}
C {lab_pin.sym} 180 2100 0 1 {name=l312 lab=vbn}
T {unit, 10 uA base} 230 2110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1880 0 0 {name=Mfbpsub w=3.24u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1850 0 0 {name=l313 lab=wilson_pz}
C {lab_pin.sym} 420 1880 0 0 {name=l314 lab=vdd}
C {lab_pin.sym} 380 1880 0 1 {name=l315 lab=switch_n}
T {3.24/0.5} 430 1890 0 0 0.2 0.2 {}
N 420 1910 420 1960 {lab=fold_bias_p}
N 560 1960 560 1990 {lab=fold_bias_p}
C {sg13g2_pr/sg13_lv_nmos.sym} 540 2020 0 0 {name=Mfbpadd w=4.4u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 560 2020 0 0 {name=l316 lab=vss}
C {lab_pin.sym} 520 2020 0 1 {name=l317 lab=switch_p}
T {4.4/1} 570 2030 0 0 0.2 0.2 {}
N 560 2050 560 2070 {lab=fold_add_mid}
C {lab_pin.sym} 560 2060 0 0 {name=l318 lab=fold_add_mid}
C {sg13g2_pr/sg13_lv_nmos.sym} 540 2100 0 0 {name=Mfbpaddlow w=4.4u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 560 2130 0 0 {name=l319 lab=wilson_nz}
C {lab_pin.sym} 560 2100 0 0 {name=l320 lab=vss}
C {lab_pin.sym} 520 2100 0 1 {name=l321 lab=switch_p}
T {4.4/1} 570 2110 0 0 0.2 0.2 {}
T {FOLD BIAS, SINKS} 760 1720 0 0 0.3 0.3 {}
T {The diode carries 10 uA plus (s_n - s_p)/10, so each fold
sink follows the P pair's own current and the NMOS common-
gate current stays near 29 uA. Mfbnadd adds about s_n/9
and Mfbnsub removes about s_p/10, both trimmed for the 2
um sinks.} 700 2160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1800 0 0 {name=Mfbnbase w=6u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1770 0 0 {name=l401 lab=vdd}
C {lab_pin.sym} 820 1800 0 0 {name=l402 lab=vdd}
C {lab_pin.sym} 780 1800 0 1 {name=l403 lab=vbp}
T {unit, 10 uA base} 830 1810 0 0 0.2 0.2 {}
N 820 1830 820 1850 {lab=base_dn}
C {lab_pin.sym} 820 1840 0 0 {name=l404 lab=base_dn}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1880 0 0 {name=Mfbnbasecasc w=6u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1880 0 0 {name=l405 lab=vdd}
C {lab_pin.sym} 780 1880 0 1 {name=l406 lab=casc_p}
T {6/1} 830 1890 0 0 0.2 0.2 {}
N 820 1910 820 1960 {lab=fold_bias_n}
N 820 1960 820 1990 {lab=fold_bias_n}
N 720 1960 820 1960 {lab=fold_bias_n}
N 720 2100 720 1960 {lab=fold_bias_n}
N 780 2100 720 2100 {lab=fold_bias_n}
N 820 1960 1020 1960 {lab=fold_bias_n}
N 1020 1960 1160 1960 {lab=fold_bias_n}
C {lab_pin.sym} 920 1960 0 0 {name=l407 lab=fold_bias_n}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 2020 0 0 {name=Mfbncasc w=4.6u l=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 2020 0 0 {name=l408 lab=vss}
C {lab_pin.sym} 780 2020 0 1 {name=l409 lab=vcg_n}
T {4.6/0.15} 830 2030 0 0 0.2 0.2 {}
N 820 2050 820 2070 {lab=fold_ref_n}
C {lab_pin.sym} 820 2060 0 0 {name=l410 lab=fold_ref_n}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 2100 0 0 {name=Mfbndiode w=2u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 2130 0 0 {name=l411 lab=vss}
C {lab_pin.sym} 820 2100 0 0 {name=l412 lab=vss}
T {2/1 diode, 1:5.3} 830 2110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1880 0 0 {name=Mfbnadd w=5.9u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 1850 0 0 {name=l413 lab=wilson_pz}
C {lab_pin.sym} 1020 1880 0 0 {name=l414 lab=vdd}
C {lab_pin.sym} 980 1880 0 1 {name=l415 lab=switch_n}
T {5.9/0.5} 1030 1890 0 0 0.2 0.2 {}
N 1020 1910 1020 1960 {lab=fold_bias_n}
N 1160 1960 1160 1990 {lab=fold_bias_n}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 2020 0 0 {name=Mfbnsub w=3.6u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1160 2050 0 0 {name=l416 lab=wilson_nz}
C {lab_pin.sym} 1160 2020 0 0 {name=l417 lab=vss}
C {lab_pin.sym} 1120 2020 0 1 {name=l418 lab=switch_p}
T {3.6/1} 1170 2030 0 0 0.2 0.2 {}
T {CASCODE BIAS} 1360 1720 0 0 0.3 0.3 {}
T {A unit into two stacked
diodes puts casc_n two V_GS
above vss and casc_p two
V_SG below vdd.} 1360 2160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1800 0 0 {name=Mcascnbase w=6u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 1770 0 0 {name=l501 lab=vdd}
C {lab_pin.sym} 1420 1800 0 0 {name=l502 lab=vdd}
C {lab_pin.sym} 1380 1800 0 1 {name=l503 lab=vbp}
N 1420 1830 1420 1860 {lab=casc_n}
N 1420 1860 1420 1890 {lab=casc_n}
N 1380 1920 1380 1860 {lab=casc_n}
N 1380 1860 1420 1860 {lab=casc_n}
C {lab_pin.sym} 1420 1860 0 0 {name=l504 lab=casc_n}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1920 0 0 {name=Mcascnstack w=2u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 1920 0 0 {name=l505 lab=vss}
N 1420 1950 1420 1970 {lab=casc_n_mid}
N 1420 1970 1420 1990 {lab=casc_n_mid}
N 1380 2020 1380 1970 {lab=casc_n_mid}
N 1380 1970 1420 1970 {lab=casc_n_mid}
C {lab_pin.sym} 1420 1970 0 0 {name=l506 lab=casc_n_mid}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 2020 0 0 {name=Mcascndiode w=2u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 2050 0 0 {name=l507 lab=vss}
C {lab_pin.sym} 1420 2020 0 0 {name=l508 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1800 0 0 {name=Mcascpdiode w=6u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1770 0 0 {name=l509 lab=vdd}
C {lab_pin.sym} 1620 1800 0 0 {name=l510 lab=vdd}
N 1620 1830 1620 1850 {lab=casc_p_mid}
N 1620 1850 1620 1870 {lab=casc_p_mid}
N 1580 1800 1580 1850 {lab=casc_p_mid}
N 1580 1850 1620 1850 {lab=casc_p_mid}
C {lab_pin.sym} 1620 1850 0 0 {name=l511 lab=casc_p_mid}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1900 0 0 {name=Mcascpstack w=6u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1900 0 0 {name=l512 lab=vdd}
N 1620 1930 1620 1960 {lab=casc_p}
N 1620 1960 1620 1990 {lab=casc_p}
N 1580 1900 1580 1960 {lab=casc_p}
N 1580 1960 1620 1960 {lab=casc_p}
C {lab_pin.sym} 1620 1960 0 0 {name=l513 lab=casc_p}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 2020 0 0 {name=Mcascpbase w=2u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 2050 0 0 {name=l514 lab=vss}
C {lab_pin.sym} 1620 2020 0 0 {name=l515 lab=vss}
C {lab_pin.sym} 1580 2020 0 1 {name=l516 lab=vbn}
T {COMMON-GATE AND SWITCH BIAS} 160 2300 0 0 0.3 0.3 {}
T {Each gate line is a replica at the density of the device it drives, on a long triode drop that sets
the node below it: the upper fold nodes about 0.2 V below vdd, the lower ones about 0.2 V above vss, so
that the wider sinks saturate at ss (a 0.8/4 drop squeezed the NMOS common-gate devices). vsw_n is one
replica V_GS above its drop, so tail_n never falls below it, and the 1.2/1.2 drop keeps about 0.1 V of overlap at ss.
The switch replicas are a quarter of one pair device, like the switches.} 60 2660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 2380 0 0 {name=Mcgpdrop w=2u l=2.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 2350 0 0 {name=l601 lab=vdd}
C {lab_pin.sym} 220 2380 0 0 {name=l602 lab=vdd}
C {lab_pin.sym} 180 2380 0 1 {name=l603 lab=vcg_p}
T {2/2.6 drop: upper fold sources nearer saturation at ss
(offset at 0.95 V), 2/3 cost the fast, 1.14 V delay} 230 2390 0 0 0.2 0.2 {}
N 220 2410 220 2430 {lab=cgp_drop}
C {lab_pin.sym} 220 2420 0 0 {name=l604 lab=cgp_drop}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 2460 0 0 {name=Mcgprep w=0.6u l=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 2460 0 0 {name=l605 lab=vdd}
T {0.6/0.15} 230 2470 0 0 0.2 0.2 {}
N 220 2490 220 2520 {lab=vcg_p}
N 180 2460 180 2520 {lab=vcg_p}
N 180 2520 220 2520 {lab=vcg_p}
N 220 2520 220 2550 {lab=vcg_p}
C {lab_pin.sym} 220 2520 0 0 {name=l606 lab=vcg_p}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 2580 0 0 {name=Mcgpbase w=2u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 2610 0 0 {name=l607 lab=vss}
C {lab_pin.sym} 220 2580 0 0 {name=l608 lab=vss}
C {lab_pin.sym} 180 2580 0 1 {name=l609 lab=vbn}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 2380 0 0 {name=Mcgnbase w=6u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 2350 0 0 {name=l610 lab=vdd}
C {lab_pin.sym} 520 2380 0 0 {name=l611 lab=vdd}
C {lab_pin.sym} 480 2380 0 1 {name=l612 lab=vbp}
N 520 2410 520 2430 {lab=vcg_n}
N 520 2430 520 2450 {lab=vcg_n}
N 480 2480 480 2430 {lab=vcg_n}
N 480 2430 520 2430 {lab=vcg_n}
C {lab_pin.sym} 520 2430 0 0 {name=l613 lab=vcg_n}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 2480 0 0 {name=Mcgnrep w=0.93u l=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 2480 0 0 {name=l614 lab=vss}
T {0.93/0.15} 530 2490 0 0 0.2 0.2 {}
N 520 2510 520 2550 {lab=cgn_drop}
C {lab_pin.sym} 520 2530 0 0 {name=l615 lab=cgn_drop}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 2580 0 0 {name=Mcgndrop w=0.8u l=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 2610 0 0 {name=l616 lab=vss}
C {lab_pin.sym} 520 2580 0 0 {name=l617 lab=vss}
C {lab_pin.sym} 480 2580 0 1 {name=l618 lab=vcg_n}
T {0.8/3 drop} 530 2590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 2380 0 0 {name=Mswnbase w=6u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 2350 0 0 {name=l619 lab=vdd}
C {lab_pin.sym} 820 2380 0 0 {name=l620 lab=vdd}
C {lab_pin.sym} 780 2380 0 1 {name=l621 lab=vbp}
N 820 2410 820 2430 {lab=vsw_n}
N 820 2430 820 2450 {lab=vsw_n}
N 780 2480 780 2430 {lab=vsw_n}
N 780 2430 820 2430 {lab=vsw_n}
C {lab_pin.sym} 820 2430 0 0 {name=l622 lab=vsw_n}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 2480 0 0 {name=Mswnrep w=6.25u l=0.25u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 2480 0 0 {name=l623 lab=vss}
T {6.25/0.25} 830 2490 0 0 0.2 0.2 {}
N 820 2510 820 2550 {lab=swn_drop}
C {lab_pin.sym} 820 2530 0 0 {name=l624 lab=swn_drop}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 2580 0 0 {name=Mswndrop w=1.2u l=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 2610 0 0 {name=l625 lab=vss}
C {lab_pin.sym} 820 2580 0 0 {name=l626 lab=vss}
C {lab_pin.sym} 780 2580 0 1 {name=l627 lab=vsw_n}
T {1.2/1.2 drop} 830 2590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 2380 0 0 {name=Mswpdrop w=5u l=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 2350 0 0 {name=l628 lab=vdd}
C {lab_pin.sym} 1120 2380 0 0 {name=l629 lab=vdd}
C {lab_pin.sym} 1080 2380 0 1 {name=l630 lab=vsw_p}
T {5/1.2 drop} 1130 2390 0 0 0.2 0.2 {}
N 1120 2410 1120 2430 {lab=swp_drop}
C {lab_pin.sym} 1120 2420 0 0 {name=l631 lab=swp_drop}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 2460 0 0 {name=Mswprep w=14.4u l=0.25u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 2460 0 0 {name=l632 lab=swp_drop}
T {14.4/0.25} 1130 2470 0 0 0.2 0.2 {}
N 1120 2490 1120 2520 {lab=vsw_p}
N 1080 2460 1080 2520 {lab=vsw_p}
N 1080 2520 1120 2520 {lab=vsw_p}
N 1120 2520 1120 2550 {lab=vsw_p}
C {lab_pin.sym} 1120 2520 0 0 {name=l633 lab=vsw_p}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 2580 0 0 {name=Mswpbase w=2u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 2610 0 0 {name=l634 lab=vss}
C {lab_pin.sym} 1120 2580 0 0 {name=l635 lab=vss}
C {lab_pin.sym} 1080 2580 0 1 {name=l636 lab=vbn}
T {WIRE LOADS} 1800 40 0 0 0.3 0.3 {}
T {About 0.1 fF per um of planned route: fold and output nodes 5f, tails, fold bias and gate lines 3f,
switch gates and cascode bias 2f, local nets between stacked devices 1f. They stand for the routes while
the cell is undrawn.} 1800 1220 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1800 160 0 0 {name=Cfup C=5f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1800 130 0 0 {name=l701 lab=trim_p}
C {lab_pin.sym} 1800 190 0 0 {name=l702 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1950 160 0 0 {name=Cfun C=5f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1950 130 0 0 {name=l703 lab=trim_n}
C {lab_pin.sym} 1950 190 0 0 {name=l704 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2100 160 0 0 {name=Cfdp C=5f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 2100 130 0 0 {name=l705 lab=fold_dn_p}
C {lab_pin.sym} 2100 190 0 0 {name=l706 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2250 160 0 0 {name=Cfdn C=5f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 2250 130 0 0 {name=l707 lab=fold_dn_n}
C {lab_pin.sym} 2250 190 0 0 {name=l708 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2400 160 0 0 {name=Ciop C=5f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 2400 130 0 0 {name=l709 lab=iop}
C {lab_pin.sym} 2400 190 0 0 {name=l710 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1800 280 0 0 {name=Cion C=5f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1800 250 0 0 {name=l711 lab=ion}
C {lab_pin.sym} 1800 310 0 0 {name=l712 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1950 280 0 0 {name=Cswn C=5f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1950 250 0 0 {name=l713 lab=switch_n}
C {lab_pin.sym} 1950 310 0 0 {name=l714 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2100 280 0 0 {name=Cswp C=5f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 2100 250 0 0 {name=l715 lab=switch_p}
C {lab_pin.sym} 2100 310 0 0 {name=l716 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2250 280 0 0 {name=Ctailn C=3f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 2250 250 0 0 {name=l717 lab=tail_n}
C {lab_pin.sym} 2250 310 0 0 {name=l718 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2400 280 0 0 {name=Ctailp C=3f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 2400 250 0 0 {name=l719 lab=tail_p}
C {lab_pin.sym} 2400 310 0 0 {name=l720 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1800 400 0 0 {name=Cfbp C=3f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1800 370 0 0 {name=l721 lab=fold_bias_p}
C {lab_pin.sym} 1800 430 0 0 {name=l722 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1950 400 0 0 {name=Cfbn C=3f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1950 370 0 0 {name=l723 lab=fold_bias_n}
C {lab_pin.sym} 1950 430 0 0 {name=l724 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2100 400 0 0 {name=Cvcgp C=3f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 2100 370 0 0 {name=l725 lab=vcg_p}
C {lab_pin.sym} 2100 430 0 0 {name=l726 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2250 400 0 0 {name=Cvcgn C=3f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 2250 370 0 0 {name=l727 lab=vcg_n}
C {lab_pin.sym} 2250 430 0 0 {name=l728 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2400 400 0 0 {name=Cvswn C=2f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 2400 370 0 0 {name=l729 lab=vsw_n}
C {lab_pin.sym} 2400 430 0 0 {name=l730 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1800 520 0 0 {name=Cvswp C=2f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1800 490 0 0 {name=l731 lab=vsw_p}
C {lab_pin.sym} 1800 550 0 0 {name=l732 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1950 520 0 0 {name=Ccascn C=2f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1950 490 0 0 {name=l733 lab=casc_n}
C {lab_pin.sym} 1950 550 0 0 {name=l734 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2100 520 0 0 {name=Ccascp C=2f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 2100 490 0 0 {name=l735 lab=casc_p}
C {lab_pin.sym} 2100 550 0 0 {name=l736 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2250 520 0 0 {name=Cw_tail_n_source C=1f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 2250 490 0 0 {name=l737 lab=tail_n_source}
C {lab_pin.sym} 2250 550 0 0 {name=l738 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2400 520 0 0 {name=Cw_tail_p_source C=1f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 2400 490 0 0 {name=l739 lab=tail_p_source}
C {lab_pin.sym} 2400 550 0 0 {name=l740 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1800 640 0 0 {name=Cw_wilson_pz C=1f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1800 610 0 0 {name=l741 lab=wilson_pz}
C {lab_pin.sym} 1800 670 0 0 {name=l742 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1950 640 0 0 {name=Cw_wilson_p C=1f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1950 610 0 0 {name=l743 lab=wilson_p}
C {lab_pin.sym} 1950 670 0 0 {name=l744 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2100 640 0 0 {name=Cw_wilson_pg C=1f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 2100 610 0 0 {name=l745 lab=wilson_pg}
C {lab_pin.sym} 2100 670 0 0 {name=l746 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2250 640 0 0 {name=Cw_wilson_pg_half C=1f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 2250 610 0 0 {name=l747 lab=wilson_pg_half}
C {lab_pin.sym} 2250 670 0 0 {name=l748 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2400 640 0 0 {name=Cw_wilson_pz_half C=1f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 2400 610 0 0 {name=l749 lab=wilson_pz_half}
C {lab_pin.sym} 2400 670 0 0 {name=l750 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1800 760 0 0 {name=Cw_wilson_nz C=1f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1800 730 0 0 {name=l751 lab=wilson_nz}
C {lab_pin.sym} 1800 790 0 0 {name=l752 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1950 760 0 0 {name=Cw_wilson_n C=1f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1950 730 0 0 {name=l753 lab=wilson_n}
C {lab_pin.sym} 1950 790 0 0 {name=l754 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2100 760 0 0 {name=Cw_wilson_ng C=1f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 2100 730 0 0 {name=l755 lab=wilson_ng}
C {lab_pin.sym} 2100 790 0 0 {name=l756 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2250 760 0 0 {name=Cw_wilson_ng_half C=1f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 2250 730 0 0 {name=l757 lab=wilson_ng_half}
C {lab_pin.sym} 2250 790 0 0 {name=l758 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2400 760 0 0 {name=Cw_wilson_nz_half C=1f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 2400 730 0 0 {name=l759 lab=wilson_nz_half}
C {lab_pin.sym} 2400 790 0 0 {name=l760 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1800 880 0 0 {name=Cw_fold_ref_p C=1f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1800 850 0 0 {name=l761 lab=fold_ref_p}
C {lab_pin.sym} 1800 910 0 0 {name=l762 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1950 880 0 0 {name=Cw_fold_ref_n C=1f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1950 850 0 0 {name=l763 lab=fold_ref_n}
C {lab_pin.sym} 1950 910 0 0 {name=l764 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2100 880 0 0 {name=Cw_base_up C=1f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 2100 850 0 0 {name=l765 lab=base_up}
C {lab_pin.sym} 2100 910 0 0 {name=l766 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2250 880 0 0 {name=Cw_base_dn C=1f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 2250 850 0 0 {name=l767 lab=base_dn}
C {lab_pin.sym} 2250 910 0 0 {name=l768 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2400 880 0 0 {name=Cw_fold_add_mid C=1f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 2400 850 0 0 {name=l769 lab=fold_add_mid}
C {lab_pin.sym} 2400 910 0 0 {name=l770 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1800 1000 0 0 {name=Cw_casc_n_mid C=1f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1800 970 0 0 {name=l771 lab=casc_n_mid}
C {lab_pin.sym} 1800 1030 0 0 {name=l772 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1950 1000 0 0 {name=Cw_casc_p_mid C=1f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1950 970 0 0 {name=l773 lab=casc_p_mid}
C {lab_pin.sym} 1950 1030 0 0 {name=l774 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2100 1000 0 0 {name=Cw_cgp_drop C=1f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 2100 970 0 0 {name=l775 lab=cgp_drop}
C {lab_pin.sym} 2100 1030 0 0 {name=l776 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2250 1000 0 0 {name=Cw_cgn_drop C=1f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 2250 970 0 0 {name=l777 lab=cgn_drop}
C {lab_pin.sym} 2250 1030 0 0 {name=l778 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2400 1000 0 0 {name=Cw_swn_drop C=1f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 2400 970 0 0 {name=l779 lab=swn_drop}
C {lab_pin.sym} 2400 1030 0 0 {name=l780 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1800 1120 0 0 {name=Cw_swp_drop C=1f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1800 1090 0 0 {name=l781 lab=swp_drop}
C {lab_pin.sym} 1800 1150 0 0 {name=l782 lab=vss}
