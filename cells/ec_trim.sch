v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {THERMOMETER DECODER} 160 60 0 0 0.3 0.3 {}
T {Segment k steers to trim_p once t8 t7 t6 counts k or more. Each gate gives the
complement thK_b from t8 t7 t6 in one stage and an inverter below gives thK.
Segment 4 needs no gate (t8 itself). Logic at 0.3/0.13 NMOS and 0.6/0.13 PMOS,
since the code is static and only settles between calibration steps.} 1900 120 0 0 0.2 0.2 {}
T {INVERTERS} 160 820 0 0 0.3 0.3 {}
T {REFERENCE} 2360 60 0 0 0.3 0.3 {}
T {One bias unit (2/1 on vbn, 10 uA) sets vret, and Mfeed takes 1/8 of it, finger for
finger, into the array diode of 30 unit fingers, so the unit is about 41 nA. The PMOS pair
is 4 um long and Mrefcasc holds Mref's drain near vbn plus a little, close to the V_DS of
the bias tree's own diode. Mrefcasc's gate, vcasc, comes from a branch of its own on vbp
(Mcascsrc, about 0.6 uA, into two stacked diodes that copy vbn and a V_GS above it). Its
gate was vstack, which only Mfeed feeds, and Mfeed only draws what Mrefcasc passes: that
loop had a state with no current in the cell, and operating points fell back to source
stepping or a transient. Without them the unit moved by 19 % from slow to fast, as vret follows
vdd, and the step limit at fast had no room left for mismatch. Now it moves by 4 %.
The unit's gain error scales range and step together, so the ratios need a few percent.
Mret_p and Mret_n return most of the mid-code current (255.5 units, 10.4 uA a side)
from vdd, so the common-gate devices keep their current at every code. They are copies
of nearly the bias unit's W/L on vbp, 0.5 um long like the short fold sources, since they see
the same 0.2 to 0.25 V of V_SD and their drains load the fold nodes. At 2.75/0.5 they give
about 8.2 uA (tt), which keeps the cell within 30 uA and leaves the common-gate devices
about 2.2 uA (3 %) short at mid-code.
A return in the cell leaves the fold sources and their common-mode tracking as they are.} 2360 560 0 0 0.2 0.2 {}
T {RETURNS} 4400 900 0 0 0.3 0.3 {}
N 4500 1400 4500 1100 {lab=trim_p}
N 4500 1100 4800 1100 {lab=trim_p}
N 4800 1100 5100 1100 {lab=trim_p}
N 4650 1430 4650 1250 {lab=trim_n}
N 4650 1250 4950 1250 {lab=trim_n}
N 4950 1250 5100 1250 {lab=trim_n}
C {sg13g2_pr/sg13_lv_pmos.sym} 4780 1040 0 0 {name=Mret_p w=2.75u l=0.5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4800 1010 0 0 {name=l705 lab=vdd}
C {lab_pin.sym} 4800 1040 0 0 {name=l706 lab=vdd}
C {lab_pin.sym} 4760 1040 0 1 {name=l707 lab=vbp}
T {2.75/0.5 return} 4810 1050 0 0 0.2 0.2 {}
N 4800 1070 4800 1100 {lab=trim_p}
C {sg13g2_pr/sg13_lv_pmos.sym} 4930 1190 0 0 {name=Mret_n w=2.75u l=0.5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4950 1160 0 0 {name=l708 lab=vdd}
C {lab_pin.sym} 4950 1190 0 0 {name=l709 lab=vdd}
C {lab_pin.sym} 4910 1190 0 1 {name=l710 lab=vbp}
T {2.75/0.5 return} 4960 1200 0 0 0.2 0.2 {}
N 4950 1220 4950 1250 {lab=trim_n}
T {STEERING SWITCHES} 160 1340 0 0 0.3 0.3 {}
T {Every weight is steered to one side or the other, so the fold nodes' common-mode
current does not move with the code. Both switches of a pair take a full CMOS
level, so the weight's drain sits at vdd less one switch V_GS in either state.
Minimum 0.15/0.13 switches put 13 drains of about 0.2 fF on each fold node, and only
the switch row, not the array, is routed to trim_p and trim_n.} 160 2000 0 0 0.2 0.2 {}
T {UNIT ARRAY} 160 1720 0 0 0.3 0.3 {}
T {Unit 0.3/80 NMOS at about 41 nA, gm/I of 7 to 9.4. Each weight of N units is one
instance of N unit fingers, so the kit scales its mismatch by area and every weight
has the unit's current density.
Seven segments of 64 units (t8 t7 t6) and binary weights of 32 to 1 (t5 to t0).
The worst carry sets 64 units against 63: sigma = sigma_u * sqrt(127), with sigma_u
about 0.75 % of a unit at ss (9.4 * 3.9 mV / sqrt(24 um2), plus 0.1 % of factuo), and
4 nm of dw on each of the seven weights (1.3 % of a unit each). That is 9.2 % of a
unit, so a carry stays positive beyond 10 sigma, and at 4 sigma a step is
2 * 1.37 units instead of 2.
L = 80 um halves sigma_u against 40 um. The largest step needs it, because
0.15 mV leaves only 0.24 unit of carry error (2.6 sigma) at tt and 0.08 unit
at fast, at the largest current gain over gm.} 160 2200 0 0 0.2 0.2 {}
T {WIRE LOADS} 5600 60 0 0 0.3 0.3 {}
T {About 0.1 fF per um of planned route: trim_p and trim_n along the switch row 2f,
the weights' drains from the array to the switch row 4f, the unit gate line across
the array 10f, vret 3f, decoder outputs to the switches 2f.} 5600 1400 0 0 0.2 0.2 {}
C {iopin.sym} -200 100 0 1 {name=p1 lab=vdd}
C {iopin.sym} -200 140 0 1 {name=p2 lab=vss}
C {iopin.sym} -200 180 0 1 {name=p3 lab=vbn}
C {iopin.sym} -200 220 0 1 {name=p4 lab=vbp}
C {iopin.sym} -200 300 0 1 {name=p5 lab=t8}
C {iopin.sym} -200 340 0 1 {name=p6 lab=t7}
C {iopin.sym} -200 380 0 1 {name=p7 lab=t6}
C {iopin.sym} -200 420 0 1 {name=p8 lab=t5}
C {iopin.sym} -200 460 0 1 {name=p9 lab=t4}
C {iopin.sym} -200 500 0 1 {name=p10 lab=t3}
C {iopin.sym} -200 540 0 1 {name=p11 lab=t2}
C {iopin.sym} -200 580 0 1 {name=p12 lab=t1}
C {iopin.sym} -200 620 0 1 {name=p13 lab=t0}
C {iopin.sym} 5100 1100 0 0 {name=p14 lab=trim_p}
C {iopin.sym} 5100 1250 0 0 {name=p15 lab=trim_n}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 200 0 0 {name=Mth1pa w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 170 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 220 200 0 0 {name=l2 lab=vdd}
C {lab_pin.sym} 180 200 0 1 {name=l3 lab=t8}
N 220 230 220 270 {lab=th1_m1}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 300 0 0 {name=Mth1pb w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 300 0 0 {name=l4 lab=vdd}
C {lab_pin.sym} 180 300 0 1 {name=l5 lab=t7}
N 220 330 220 370 {lab=th1_m2}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 400 0 0 {name=Mth1pc w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 400 0 0 {name=l6 lab=vdd}
C {lab_pin.sym} 180 400 0 1 {name=l7 lab=t6}
N 220 430 220 470 {lab=th1_b}
C {lab_pin.sym} 220 470 0 0 {name=l8 lab=th1_b}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 550 0 0 {name=Mth1na w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 520 0 0 {name=l9 lab=th1_b}
C {lab_pin.sym} 220 550 0 0 {name=l10 lab=vss}
C {lab_pin.sym} 220 580 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 180 550 0 1 {name=l12 lab=t8}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 650 0 0 {name=Mth1nb w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 620 0 0 {name=l13 lab=th1_b}
C {lab_pin.sym} 220 650 0 0 {name=l14 lab=vss}
C {lab_pin.sym} 220 680 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 180 650 0 1 {name=l16 lab=t7}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 750 0 0 {name=Mth1nc w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 720 0 0 {name=l17 lab=th1_b}
C {lab_pin.sym} 220 750 0 0 {name=l18 lab=vss}
C {lab_pin.sym} 220 780 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 180 750 0 1 {name=l20 lab=t6}
T {NOR3, th1_b} 160 120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 200 0 0 {name=Mth2pa w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 170 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 520 200 0 0 {name=l22 lab=vdd}
C {lab_pin.sym} 480 200 0 1 {name=l23 lab=t8}
N 520 230 520 270 {lab=th2_m}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 300 0 0 {name=Mth2pb w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 300 0 0 {name=l24 lab=vdd}
C {lab_pin.sym} 480 300 0 1 {name=l25 lab=t7}
N 520 330 520 370 {lab=th2_b}
C {lab_pin.sym} 520 370 0 0 {name=l26 lab=th2_b}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 550 0 0 {name=Mth2na w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 520 0 0 {name=l27 lab=th2_b}
C {lab_pin.sym} 520 550 0 0 {name=l28 lab=vss}
C {lab_pin.sym} 520 580 0 0 {name=l29 lab=vss}
C {lab_pin.sym} 480 550 0 1 {name=l30 lab=t8}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 650 0 0 {name=Mth2nb w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 620 0 0 {name=l31 lab=th2_b}
C {lab_pin.sym} 520 650 0 0 {name=l32 lab=vss}
C {lab_pin.sym} 520 680 0 0 {name=l33 lab=vss}
C {lab_pin.sym} 480 650 0 1 {name=l34 lab=t7}
T {NOR2, th2_b} 460 120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 200 0 0 {name=Mth3pa w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 170 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 820 200 0 0 {name=l36 lab=vdd}
C {lab_pin.sym} 780 200 0 1 {name=l37 lab=t8}
C {lab_pin.sym} 820 230 0 0 {name=l38 lab=th3_m}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 300 0 0 {name=Mth3pb w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 270 0 0 {name=l39 lab=th3_m}
C {lab_pin.sym} 820 300 0 0 {name=l40 lab=vdd}
C {lab_pin.sym} 780 300 0 1 {name=l41 lab=t7}
C {lab_pin.sym} 820 330 0 0 {name=l42 lab=th3_b}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 400 0 0 {name=Mth3pc w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 370 0 0 {name=l43 lab=th3_m}
C {lab_pin.sym} 820 400 0 0 {name=l44 lab=vdd}
C {lab_pin.sym} 780 400 0 1 {name=l45 lab=t6}
C {lab_pin.sym} 820 430 0 0 {name=l46 lab=th3_b}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 550 0 0 {name=Mth3na w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 520 0 0 {name=l47 lab=th3_b}
C {lab_pin.sym} 820 550 0 0 {name=l48 lab=vss}
C {lab_pin.sym} 820 580 0 0 {name=l49 lab=vss}
C {lab_pin.sym} 780 550 0 1 {name=l50 lab=t8}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 650 0 0 {name=Mth3nb w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 620 0 0 {name=l51 lab=th3_b}
C {lab_pin.sym} 820 650 0 0 {name=l52 lab=vss}
C {lab_pin.sym} 780 650 0 1 {name=l53 lab=t7}
N 820 680 820 720 {lab=th3_x}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 750 0 0 {name=Mth3nc w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 750 0 0 {name=l54 lab=vss}
C {lab_pin.sym} 820 780 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 780 750 0 1 {name=l56 lab=t6}
T {AOI21, th3_b} 760 120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 200 0 0 {name=Mth5pa w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 170 0 0 {name=l57 lab=vdd}
C {lab_pin.sym} 1120 200 0 0 {name=l58 lab=vdd}
C {lab_pin.sym} 1080 200 0 1 {name=l59 lab=t8}
C {lab_pin.sym} 1120 230 0 0 {name=l60 lab=th5_b}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 300 0 0 {name=Mth5pb w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 270 0 0 {name=l61 lab=vdd}
C {lab_pin.sym} 1120 300 0 0 {name=l62 lab=vdd}
C {lab_pin.sym} 1080 300 0 1 {name=l63 lab=t7}
N 1120 330 1120 370 {lab=th5_m}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 400 0 0 {name=Mth5pc w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 400 0 0 {name=l64 lab=vdd}
C {lab_pin.sym} 1080 400 0 1 {name=l65 lab=t6}
C {lab_pin.sym} 1120 430 0 0 {name=l66 lab=th5_b}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 550 0 0 {name=Mth5na w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 520 0 0 {name=l67 lab=th5_b}
C {lab_pin.sym} 1120 550 0 0 {name=l68 lab=vss}
C {lab_pin.sym} 1080 550 0 1 {name=l69 lab=t8}
C {lab_pin.sym} 1120 580 0 0 {name=l70 lab=th5_x}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 650 0 0 {name=Mth5nb w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 620 0 0 {name=l71 lab=th5_x}
C {lab_pin.sym} 1120 650 0 0 {name=l72 lab=vss}
C {lab_pin.sym} 1120 680 0 0 {name=l73 lab=vss}
C {lab_pin.sym} 1080 650 0 1 {name=l74 lab=t7}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 750 0 0 {name=Mth5nc w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 720 0 0 {name=l75 lab=th5_x}
C {lab_pin.sym} 1120 750 0 0 {name=l76 lab=vss}
C {lab_pin.sym} 1120 780 0 0 {name=l77 lab=vss}
C {lab_pin.sym} 1080 750 0 1 {name=l78 lab=t6}
T {OAI21, th5_b} 1060 120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 200 0 0 {name=Mth6pa w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 170 0 0 {name=l79 lab=vdd}
C {lab_pin.sym} 1420 200 0 0 {name=l80 lab=vdd}
C {lab_pin.sym} 1380 200 0 1 {name=l81 lab=t8}
C {lab_pin.sym} 1420 230 0 0 {name=l82 lab=th6_b}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 300 0 0 {name=Mth6pb w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 270 0 0 {name=l83 lab=vdd}
C {lab_pin.sym} 1420 300 0 0 {name=l84 lab=vdd}
C {lab_pin.sym} 1380 300 0 1 {name=l85 lab=t7}
C {lab_pin.sym} 1420 330 0 0 {name=l86 lab=th6_b}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 550 0 0 {name=Mth6na w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 520 0 0 {name=l87 lab=th6_b}
C {lab_pin.sym} 1420 550 0 0 {name=l88 lab=vss}
C {lab_pin.sym} 1380 550 0 1 {name=l89 lab=t8}
N 1420 580 1420 620 {lab=th6_x}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 650 0 0 {name=Mth6nb w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 650 0 0 {name=l90 lab=vss}
C {lab_pin.sym} 1420 680 0 0 {name=l91 lab=vss}
C {lab_pin.sym} 1380 650 0 1 {name=l92 lab=t7}
T {NAND2, th6_b} 1360 120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 200 0 0 {name=Mth7pa w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 170 0 0 {name=l93 lab=vdd}
C {lab_pin.sym} 1720 200 0 0 {name=l94 lab=vdd}
C {lab_pin.sym} 1680 200 0 1 {name=l95 lab=t8}
C {lab_pin.sym} 1720 230 0 0 {name=l96 lab=th7_b}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 300 0 0 {name=Mth7pb w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 270 0 0 {name=l97 lab=vdd}
C {lab_pin.sym} 1720 300 0 0 {name=l98 lab=vdd}
C {lab_pin.sym} 1680 300 0 1 {name=l99 lab=t7}
C {lab_pin.sym} 1720 330 0 0 {name=l100 lab=th7_b}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 400 0 0 {name=Mth7pc w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 370 0 0 {name=l101 lab=vdd}
C {lab_pin.sym} 1720 400 0 0 {name=l102 lab=vdd}
C {lab_pin.sym} 1680 400 0 1 {name=l103 lab=t6}
C {lab_pin.sym} 1720 430 0 0 {name=l104 lab=th7_b}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 550 0 0 {name=Mth7na w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 520 0 0 {name=l105 lab=th7_b}
C {lab_pin.sym} 1720 550 0 0 {name=l106 lab=vss}
C {lab_pin.sym} 1680 550 0 1 {name=l107 lab=t8}
N 1720 580 1720 620 {lab=th7_x1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 650 0 0 {name=Mth7nb w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 650 0 0 {name=l108 lab=vss}
C {lab_pin.sym} 1680 650 0 1 {name=l109 lab=t7}
N 1720 680 1720 720 {lab=th7_x2}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 750 0 0 {name=Mth7nc w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 750 0 0 {name=l110 lab=vss}
C {lab_pin.sym} 1720 780 0 0 {name=l111 lab=vss}
C {lab_pin.sym} 1680 750 0 1 {name=l112 lab=t6}
T {NAND3, th7_b} 1660 120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 900 0 0 {name=Minv1p w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 870 0 0 {name=l201 lab=vdd}
C {lab_pin.sym} 220 900 0 0 {name=l202 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1020 0 0 {name=Minv1n w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1020 0 0 {name=l203 lab=vss}
C {lab_pin.sym} 220 1050 0 0 {name=l204 lab=vss}
N 180 900 180 960 {lab=th1_b}
N 180 960 180 1020 {lab=th1_b}
C {lab_pin.sym} 180 960 0 1 {name=l205 lab=th1_b}
N 220 930 220 960 {lab=th1}
N 220 960 220 990 {lab=th1}
C {lab_pin.sym} 220 960 0 0 {name=l206 lab=th1}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 900 0 0 {name=Minv2p w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 870 0 0 {name=l207 lab=vdd}
C {lab_pin.sym} 520 900 0 0 {name=l208 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1020 0 0 {name=Minv2n w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 1020 0 0 {name=l209 lab=vss}
C {lab_pin.sym} 520 1050 0 0 {name=l210 lab=vss}
N 480 900 480 960 {lab=th2_b}
N 480 960 480 1020 {lab=th2_b}
C {lab_pin.sym} 480 960 0 1 {name=l211 lab=th2_b}
N 520 930 520 960 {lab=th2}
N 520 960 520 990 {lab=th2}
C {lab_pin.sym} 520 960 0 0 {name=l212 lab=th2}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 900 0 0 {name=Minv3p w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 870 0 0 {name=l213 lab=vdd}
C {lab_pin.sym} 820 900 0 0 {name=l214 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1020 0 0 {name=Minv3n w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1020 0 0 {name=l215 lab=vss}
C {lab_pin.sym} 820 1050 0 0 {name=l216 lab=vss}
N 780 900 780 960 {lab=th3_b}
N 780 960 780 1020 {lab=th3_b}
C {lab_pin.sym} 780 960 0 1 {name=l217 lab=th3_b}
N 820 930 820 960 {lab=th3}
N 820 960 820 990 {lab=th3}
C {lab_pin.sym} 820 960 0 0 {name=l218 lab=th3}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 900 0 0 {name=Minv8p w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 870 0 0 {name=l219 lab=vdd}
C {lab_pin.sym} 1120 900 0 0 {name=l220 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 1020 0 0 {name=Minv8n w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 1020 0 0 {name=l221 lab=vss}
C {lab_pin.sym} 1120 1050 0 0 {name=l222 lab=vss}
N 1080 900 1080 960 {lab=t8}
N 1080 960 1080 1020 {lab=t8}
C {lab_pin.sym} 1080 960 0 1 {name=l223 lab=t8}
N 1120 930 1120 960 {lab=t8_b}
N 1120 960 1120 990 {lab=t8_b}
C {lab_pin.sym} 1120 960 0 0 {name=l224 lab=t8_b}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 900 0 0 {name=Minv5p w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 870 0 0 {name=l225 lab=vdd}
C {lab_pin.sym} 1420 900 0 0 {name=l226 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1020 0 0 {name=Minv5n w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 1020 0 0 {name=l227 lab=vss}
C {lab_pin.sym} 1420 1050 0 0 {name=l228 lab=vss}
N 1380 900 1380 960 {lab=th5_b}
N 1380 960 1380 1020 {lab=th5_b}
C {lab_pin.sym} 1380 960 0 1 {name=l229 lab=th5_b}
N 1420 930 1420 960 {lab=th5}
N 1420 960 1420 990 {lab=th5}
C {lab_pin.sym} 1420 960 0 0 {name=l230 lab=th5}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 900 0 0 {name=Minv6p w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 870 0 0 {name=l231 lab=vdd}
C {lab_pin.sym} 1720 900 0 0 {name=l232 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 1020 0 0 {name=Minv6n w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 1020 0 0 {name=l233 lab=vss}
C {lab_pin.sym} 1720 1050 0 0 {name=l234 lab=vss}
N 1680 900 1680 960 {lab=th6_b}
N 1680 960 1680 1020 {lab=th6_b}
C {lab_pin.sym} 1680 960 0 1 {name=l235 lab=th6_b}
N 1720 930 1720 960 {lab=th6}
N 1720 960 1720 990 {lab=th6}
C {lab_pin.sym} 1720 960 0 0 {name=l236 lab=th6}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 900 0 0 {name=Minv7p w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 870 0 0 {name=l237 lab=vdd}
C {lab_pin.sym} 2020 900 0 0 {name=l238 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1020 0 0 {name=Minv7n w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 1020 0 0 {name=l239 lab=vss}
C {lab_pin.sym} 2020 1050 0 0 {name=l240 lab=vss}
N 1980 900 1980 960 {lab=th7_b}
N 1980 960 1980 1020 {lab=th7_b}
C {lab_pin.sym} 1980 960 0 1 {name=l241 lab=th7_b}
N 2020 930 2020 960 {lab=th7}
N 2020 960 2020 990 {lab=th7}
C {lab_pin.sym} 2020 960 0 0 {name=l242 lab=th7}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 900 0 0 {name=Minvb5p w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 870 0 0 {name=l243 lab=vdd}
C {lab_pin.sym} 2320 900 0 0 {name=l244 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 1020 0 0 {name=Minvb5n w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 1020 0 0 {name=l245 lab=vss}
C {lab_pin.sym} 2320 1050 0 0 {name=l246 lab=vss}
N 2280 900 2280 960 {lab=t5}
N 2280 960 2280 1020 {lab=t5}
C {lab_pin.sym} 2280 960 0 1 {name=l247 lab=t5}
N 2320 930 2320 960 {lab=t5_b}
N 2320 960 2320 990 {lab=t5_b}
C {lab_pin.sym} 2320 960 0 0 {name=l248 lab=t5_b}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 900 0 0 {name=Minvb4p w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 870 0 0 {name=l249 lab=vdd}
C {lab_pin.sym} 2620 900 0 0 {name=l250 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 1020 0 0 {name=Minvb4n w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 1020 0 0 {name=l251 lab=vss}
C {lab_pin.sym} 2620 1050 0 0 {name=l252 lab=vss}
N 2580 900 2580 960 {lab=t4}
N 2580 960 2580 1020 {lab=t4}
C {lab_pin.sym} 2580 960 0 1 {name=l253 lab=t4}
N 2620 930 2620 960 {lab=t4_b}
N 2620 960 2620 990 {lab=t4_b}
C {lab_pin.sym} 2620 960 0 0 {name=l254 lab=t4_b}
C {sg13g2_pr/sg13_lv_pmos.sym} 2900 900 0 0 {name=Minvb3p w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2920 870 0 0 {name=l255 lab=vdd}
C {lab_pin.sym} 2920 900 0 0 {name=l256 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 1020 0 0 {name=Minvb3n w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2920 1020 0 0 {name=l257 lab=vss}
C {lab_pin.sym} 2920 1050 0 0 {name=l258 lab=vss}
N 2880 900 2880 960 {lab=t3}
N 2880 960 2880 1020 {lab=t3}
C {lab_pin.sym} 2880 960 0 1 {name=l259 lab=t3}
N 2920 930 2920 960 {lab=t3_b}
N 2920 960 2920 990 {lab=t3_b}
C {lab_pin.sym} 2920 960 0 0 {name=l260 lab=t3_b}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 900 0 0 {name=Minvb2p w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3220 870 0 0 {name=l261 lab=vdd}
C {lab_pin.sym} 3220 900 0 0 {name=l262 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 1020 0 0 {name=Minvb2n w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 1020 0 0 {name=l263 lab=vss}
C {lab_pin.sym} 3220 1050 0 0 {name=l264 lab=vss}
N 3180 900 3180 960 {lab=t2}
N 3180 960 3180 1020 {lab=t2}
C {lab_pin.sym} 3180 960 0 1 {name=l265 lab=t2}
N 3220 930 3220 960 {lab=t2_b}
N 3220 960 3220 990 {lab=t2_b}
C {lab_pin.sym} 3220 960 0 0 {name=l266 lab=t2_b}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 900 0 0 {name=Minvb1p w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3520 870 0 0 {name=l267 lab=vdd}
C {lab_pin.sym} 3520 900 0 0 {name=l268 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 1020 0 0 {name=Minvb1n w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3520 1020 0 0 {name=l269 lab=vss}
C {lab_pin.sym} 3520 1050 0 0 {name=l270 lab=vss}
N 3480 900 3480 960 {lab=t1}
N 3480 960 3480 1020 {lab=t1}
C {lab_pin.sym} 3480 960 0 1 {name=l271 lab=t1}
N 3520 930 3520 960 {lab=t1_b}
N 3520 960 3520 990 {lab=t1_b}
C {lab_pin.sym} 3520 960 0 0 {name=l272 lab=t1_b}
C {sg13g2_pr/sg13_lv_pmos.sym} 3800 900 0 0 {name=Minvb0p w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3820 870 0 0 {name=l273 lab=vdd}
C {lab_pin.sym} 3820 900 0 0 {name=l274 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3800 1020 0 0 {name=Minvb0n w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3820 1020 0 0 {name=l275 lab=vss}
C {lab_pin.sym} 3820 1050 0 0 {name=l276 lab=vss}
N 3780 900 3780 960 {lab=t0}
N 3780 960 3780 1020 {lab=t0}
C {lab_pin.sym} 3780 960 0 1 {name=l277 lab=t0}
N 3820 930 3820 960 {lab=t0_b}
N 3820 960 3820 990 {lab=t0_b}
C {lab_pin.sym} 3820 960 0 0 {name=l278 lab=t0_b}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 200 0 0 {name=Mrefdiode w=16u l=4u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 170 0 0 {name=l301 lab=vdd}
C {lab_pin.sym} 2420 200 0 0 {name=l302 lab=vdd}
T {16/4 diode, 16 fingers} 2430 210 0 0 0.2 0.2 {}
N 2380 200 2380 260 {lab=vret}
N 2380 260 2420 260 {lab=vret}
N 2420 230 2420 260 {lab=vret}
N 2420 260 2420 310 {lab=vret}
C {lab_pin.sym} 2420 260 0 0 {name=l303 lab=vret}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 340 0 0 {name=Mrefcasc w=8u l=1u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2380 340 0 1 {name=l304 lab=vcasc}
C {lab_pin.sym} 2420 340 0 0 {name=l305 lab=vss}
T {8/1 cascode} 2430 350 0 0 0.2 0.2 {}
N 2420 370 2420 390 {lab=ref_mid}
N 2420 390 2420 410 {lab=ref_mid}
C {lab_pin.sym} 2420 390 0 0 {name=l306 lab=ref_mid}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 440 0 0 {name=Mref w=2u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2380 440 0 1 {name=l319 lab=vbn}
C {lab_pin.sym} 2420 440 0 0 {name=l320 lab=vss}
C {lab_pin.sym} 2420 470 0 0 {name=l321 lab=vss}
T {bias unit, 10 uA} 2430 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 200 0 0 {name=Mfeed w=2u l=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 170 0 0 {name=l307 lab=vdd}
C {lab_pin.sym} 2720 200 0 0 {name=l308 lab=vdd}
C {lab_pin.sym} 2680 200 0 1 {name=l309 lab=vret}
T {2/4, two fingers, 1.25 uA} 2730 210 0 0 0.2 0.2 {}
N 2720 230 2720 260 {lab=vstack}
N 2720 260 2720 310 {lab=vstack}
N 2680 340 2680 260 {lab=vstack}
N 2680 260 2720 260 {lab=vstack}
C {lab_pin.sym} 2720 260 0 0 {name=l322 lab=vstack}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 340 0 0 {name=Mstack w=1u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 340 0 0 {name=l323 lab=vss}
T {1/1 diode: Mfeed's V_SD 0.41 V
against the PMOS diode's 0.57 V
(0.78 V without it, tt)} 2730 350 0 0 0.2 0.2 {}
N 2720 370 2720 390 {lab=vunit}
N 2720 390 2720 410 {lab=vunit}
N 2680 440 2680 390 {lab=vunit}
N 2680 390 2720 390 {lab=vunit}
C {lab_pin.sym} 2720 390 0 0 {name=l310 lab=vunit}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 440 0 0 {name=Mdiode w=9u l=80u ng=30 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 440 0 0 {name=l311 lab=vss}
C {lab_pin.sym} 2720 470 0 0 {name=l312 lab=vss}
T {30 units, diode} 2730 450 0 0 0.2 0.2 {}
N 220 1400 520 1400 {lab=trim_p}
N 520 1400 820 1400 {lab=trim_p}
N 820 1400 1120 1400 {lab=trim_p}
N 1120 1400 1420 1400 {lab=trim_p}
N 1420 1400 1720 1400 {lab=trim_p}
N 1720 1400 2020 1400 {lab=trim_p}
N 2020 1400 2320 1400 {lab=trim_p}
N 2320 1400 2620 1400 {lab=trim_p}
N 2620 1400 2920 1400 {lab=trim_p}
N 2920 1400 3220 1400 {lab=trim_p}
N 3220 1400 3520 1400 {lab=trim_p}
N 3520 1400 3820 1400 {lab=trim_p}
N 3820 1400 4500 1400 {lab=trim_p}
N 370 1430 670 1430 {lab=trim_n}
N 670 1430 970 1430 {lab=trim_n}
N 970 1430 1270 1430 {lab=trim_n}
N 1270 1430 1570 1430 {lab=trim_n}
N 1570 1430 1870 1430 {lab=trim_n}
N 1870 1430 2170 1430 {lab=trim_n}
N 2170 1430 2470 1430 {lab=trim_n}
N 2470 1430 2770 1430 {lab=trim_n}
N 2770 1430 3070 1430 {lab=trim_n}
N 3070 1430 3370 1430 {lab=trim_n}
N 3370 1430 3670 1430 {lab=trim_n}
N 3670 1430 3970 1430 {lab=trim_n}
N 3970 1430 4650 1430 {lab=trim_n}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1500 0 0 {name=Mswp1 w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 1500 0 1 {name=l401 lab=th1}
C {lab_pin.sym} 220 1500 0 0 {name=l402 lab=vss}
N 220 1470 220 1400 {lab=trim_p}
C {sg13g2_pr/sg13_lv_nmos.sym} 350 1500 0 0 {name=Mswn1 w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 330 1500 0 1 {name=l403 lab=th1_b}
C {lab_pin.sym} 370 1500 0 0 {name=l404 lab=vss}
N 370 1470 370 1430 {lab=trim_n}
N 220 1530 220 1560 {lab=drain_seg1}
N 220 1560 295 1560 {lab=drain_seg1}
N 295 1560 370 1560 {lab=drain_seg1}
N 370 1560 370 1530 {lab=drain_seg1}
N 295 1560 295 1600 {lab=drain_seg1}
N 295 1600 295 1630 {lab=drain_seg1}
C {lab_pin.sym} 295 1600 0 0 {name=l405 lab=drain_seg1}
C {sg13g2_pr/sg13_lv_nmos.sym} 275 1660 0 0 {name=Mseg1 w=19.2u l=80u ng=64 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 255 1660 0 1 {name=l406 lab=vunit}
C {lab_pin.sym} 295 1660 0 0 {name=l407 lab=vss}
C {lab_pin.sym} 295 1690 0 0 {name=l408 lab=vss}
T {64 units} 220 1700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1500 0 0 {name=Mswp2 w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 1500 0 1 {name=l411 lab=th2}
C {lab_pin.sym} 520 1500 0 0 {name=l412 lab=vss}
N 520 1470 520 1400 {lab=trim_p}
C {sg13g2_pr/sg13_lv_nmos.sym} 650 1500 0 0 {name=Mswn2 w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 630 1500 0 1 {name=l413 lab=th2_b}
C {lab_pin.sym} 670 1500 0 0 {name=l414 lab=vss}
N 670 1470 670 1430 {lab=trim_n}
N 520 1530 520 1560 {lab=drain_seg2}
N 520 1560 595 1560 {lab=drain_seg2}
N 595 1560 670 1560 {lab=drain_seg2}
N 670 1560 670 1530 {lab=drain_seg2}
N 595 1560 595 1600 {lab=drain_seg2}
N 595 1600 595 1630 {lab=drain_seg2}
C {lab_pin.sym} 595 1600 0 0 {name=l415 lab=drain_seg2}
C {sg13g2_pr/sg13_lv_nmos.sym} 575 1660 0 0 {name=Mseg2 w=19.2u l=80u ng=64 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 555 1660 0 1 {name=l416 lab=vunit}
C {lab_pin.sym} 595 1660 0 0 {name=l417 lab=vss}
C {lab_pin.sym} 595 1690 0 0 {name=l418 lab=vss}
T {64 units} 520 1700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1500 0 0 {name=Mswp3 w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 1500 0 1 {name=l421 lab=th3}
C {lab_pin.sym} 820 1500 0 0 {name=l422 lab=vss}
N 820 1470 820 1400 {lab=trim_p}
C {sg13g2_pr/sg13_lv_nmos.sym} 950 1500 0 0 {name=Mswn3 w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 930 1500 0 1 {name=l423 lab=th3_b}
C {lab_pin.sym} 970 1500 0 0 {name=l424 lab=vss}
N 970 1470 970 1430 {lab=trim_n}
N 820 1530 820 1560 {lab=drain_seg3}
N 820 1560 895 1560 {lab=drain_seg3}
N 895 1560 970 1560 {lab=drain_seg3}
N 970 1560 970 1530 {lab=drain_seg3}
N 895 1560 895 1600 {lab=drain_seg3}
N 895 1600 895 1630 {lab=drain_seg3}
C {lab_pin.sym} 895 1600 0 0 {name=l425 lab=drain_seg3}
C {sg13g2_pr/sg13_lv_nmos.sym} 875 1660 0 0 {name=Mseg3 w=19.2u l=80u ng=64 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 855 1660 0 1 {name=l426 lab=vunit}
C {lab_pin.sym} 895 1660 0 0 {name=l427 lab=vss}
C {lab_pin.sym} 895 1690 0 0 {name=l428 lab=vss}
T {64 units} 820 1700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 1500 0 0 {name=Mswp4 w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1080 1500 0 1 {name=l431 lab=t8}
C {lab_pin.sym} 1120 1500 0 0 {name=l432 lab=vss}
N 1120 1470 1120 1400 {lab=trim_p}
C {sg13g2_pr/sg13_lv_nmos.sym} 1250 1500 0 0 {name=Mswn4 w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1230 1500 0 1 {name=l433 lab=t8_b}
C {lab_pin.sym} 1270 1500 0 0 {name=l434 lab=vss}
N 1270 1470 1270 1430 {lab=trim_n}
N 1120 1530 1120 1560 {lab=drain_seg4}
N 1120 1560 1195 1560 {lab=drain_seg4}
N 1195 1560 1270 1560 {lab=drain_seg4}
N 1270 1560 1270 1530 {lab=drain_seg4}
N 1195 1560 1195 1600 {lab=drain_seg4}
N 1195 1600 1195 1630 {lab=drain_seg4}
C {lab_pin.sym} 1195 1600 0 0 {name=l435 lab=drain_seg4}
C {sg13g2_pr/sg13_lv_nmos.sym} 1175 1660 0 0 {name=Mseg4 w=19.2u l=80u ng=64 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1155 1660 0 1 {name=l436 lab=vunit}
C {lab_pin.sym} 1195 1660 0 0 {name=l437 lab=vss}
C {lab_pin.sym} 1195 1690 0 0 {name=l438 lab=vss}
T {64 units} 1120 1700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1500 0 0 {name=Mswp5 w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 1500 0 1 {name=l441 lab=th5}
C {lab_pin.sym} 1420 1500 0 0 {name=l442 lab=vss}
N 1420 1470 1420 1400 {lab=trim_p}
C {sg13g2_pr/sg13_lv_nmos.sym} 1550 1500 0 0 {name=Mswn5 w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1530 1500 0 1 {name=l443 lab=th5_b}
C {lab_pin.sym} 1570 1500 0 0 {name=l444 lab=vss}
N 1570 1470 1570 1430 {lab=trim_n}
N 1420 1530 1420 1560 {lab=drain_seg5}
N 1420 1560 1495 1560 {lab=drain_seg5}
N 1495 1560 1570 1560 {lab=drain_seg5}
N 1570 1560 1570 1530 {lab=drain_seg5}
N 1495 1560 1495 1600 {lab=drain_seg5}
N 1495 1600 1495 1630 {lab=drain_seg5}
C {lab_pin.sym} 1495 1600 0 0 {name=l445 lab=drain_seg5}
C {sg13g2_pr/sg13_lv_nmos.sym} 1475 1660 0 0 {name=Mseg5 w=19.2u l=80u ng=64 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1455 1660 0 1 {name=l446 lab=vunit}
C {lab_pin.sym} 1495 1660 0 0 {name=l447 lab=vss}
C {lab_pin.sym} 1495 1690 0 0 {name=l448 lab=vss}
T {64 units} 1420 1700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 1500 0 0 {name=Mswp6 w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1680 1500 0 1 {name=l451 lab=th6}
C {lab_pin.sym} 1720 1500 0 0 {name=l452 lab=vss}
N 1720 1470 1720 1400 {lab=trim_p}
C {sg13g2_pr/sg13_lv_nmos.sym} 1850 1500 0 0 {name=Mswn6 w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1830 1500 0 1 {name=l453 lab=th6_b}
C {lab_pin.sym} 1870 1500 0 0 {name=l454 lab=vss}
N 1870 1470 1870 1430 {lab=trim_n}
N 1720 1530 1720 1560 {lab=drain_seg6}
N 1720 1560 1795 1560 {lab=drain_seg6}
N 1795 1560 1870 1560 {lab=drain_seg6}
N 1870 1560 1870 1530 {lab=drain_seg6}
N 1795 1560 1795 1600 {lab=drain_seg6}
N 1795 1600 1795 1630 {lab=drain_seg6}
C {lab_pin.sym} 1795 1600 0 0 {name=l455 lab=drain_seg6}
C {sg13g2_pr/sg13_lv_nmos.sym} 1775 1660 0 0 {name=Mseg6 w=19.2u l=80u ng=64 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1755 1660 0 1 {name=l456 lab=vunit}
C {lab_pin.sym} 1795 1660 0 0 {name=l457 lab=vss}
C {lab_pin.sym} 1795 1690 0 0 {name=l458 lab=vss}
T {64 units} 1720 1700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1500 0 0 {name=Mswp7 w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 1500 0 1 {name=l461 lab=th7}
C {lab_pin.sym} 2020 1500 0 0 {name=l462 lab=vss}
N 2020 1470 2020 1400 {lab=trim_p}
C {sg13g2_pr/sg13_lv_nmos.sym} 2150 1500 0 0 {name=Mswn7 w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2130 1500 0 1 {name=l463 lab=th7_b}
C {lab_pin.sym} 2170 1500 0 0 {name=l464 lab=vss}
N 2170 1470 2170 1430 {lab=trim_n}
N 2020 1530 2020 1560 {lab=drain_seg7}
N 2020 1560 2095 1560 {lab=drain_seg7}
N 2095 1560 2170 1560 {lab=drain_seg7}
N 2170 1560 2170 1530 {lab=drain_seg7}
N 2095 1560 2095 1600 {lab=drain_seg7}
N 2095 1600 2095 1630 {lab=drain_seg7}
C {lab_pin.sym} 2095 1600 0 0 {name=l465 lab=drain_seg7}
C {sg13g2_pr/sg13_lv_nmos.sym} 2075 1660 0 0 {name=Mseg7 w=19.2u l=80u ng=64 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2055 1660 0 1 {name=l466 lab=vunit}
C {lab_pin.sym} 2095 1660 0 0 {name=l467 lab=vss}
C {lab_pin.sym} 2095 1690 0 0 {name=l468 lab=vss}
T {64 units} 2020 1700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 1500 0 0 {name=Mswpb5 w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2280 1500 0 1 {name=l471 lab=t5}
C {lab_pin.sym} 2320 1500 0 0 {name=l472 lab=vss}
N 2320 1470 2320 1400 {lab=trim_p}
C {sg13g2_pr/sg13_lv_nmos.sym} 2450 1500 0 0 {name=Mswnb5 w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2430 1500 0 1 {name=l473 lab=t5_b}
C {lab_pin.sym} 2470 1500 0 0 {name=l474 lab=vss}
N 2470 1470 2470 1430 {lab=trim_n}
N 2320 1530 2320 1560 {lab=drain_bit5}
N 2320 1560 2395 1560 {lab=drain_bit5}
N 2395 1560 2470 1560 {lab=drain_bit5}
N 2470 1560 2470 1530 {lab=drain_bit5}
N 2395 1560 2395 1600 {lab=drain_bit5}
N 2395 1600 2395 1630 {lab=drain_bit5}
C {lab_pin.sym} 2395 1600 0 0 {name=l475 lab=drain_bit5}
C {sg13g2_pr/sg13_lv_nmos.sym} 2375 1660 0 0 {name=Mbit5 w=9.6u l=80u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2355 1660 0 1 {name=l476 lab=vunit}
C {lab_pin.sym} 2395 1660 0 0 {name=l477 lab=vss}
C {lab_pin.sym} 2395 1690 0 0 {name=l478 lab=vss}
T {32 units} 2320 1700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 1500 0 0 {name=Mswpb4 w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2580 1500 0 1 {name=l481 lab=t4}
C {lab_pin.sym} 2620 1500 0 0 {name=l482 lab=vss}
N 2620 1470 2620 1400 {lab=trim_p}
C {sg13g2_pr/sg13_lv_nmos.sym} 2750 1500 0 0 {name=Mswnb4 w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2730 1500 0 1 {name=l483 lab=t4_b}
C {lab_pin.sym} 2770 1500 0 0 {name=l484 lab=vss}
N 2770 1470 2770 1430 {lab=trim_n}
N 2620 1530 2620 1560 {lab=drain_bit4}
N 2620 1560 2695 1560 {lab=drain_bit4}
N 2695 1560 2770 1560 {lab=drain_bit4}
N 2770 1560 2770 1530 {lab=drain_bit4}
N 2695 1560 2695 1600 {lab=drain_bit4}
N 2695 1600 2695 1630 {lab=drain_bit4}
C {lab_pin.sym} 2695 1600 0 0 {name=l485 lab=drain_bit4}
C {sg13g2_pr/sg13_lv_nmos.sym} 2675 1660 0 0 {name=Mbit4 w=4.8u l=80u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2655 1660 0 1 {name=l486 lab=vunit}
C {lab_pin.sym} 2695 1660 0 0 {name=l487 lab=vss}
C {lab_pin.sym} 2695 1690 0 0 {name=l488 lab=vss}
T {16 units} 2620 1700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 1500 0 0 {name=Mswpb3 w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2880 1500 0 1 {name=l491 lab=t3}
C {lab_pin.sym} 2920 1500 0 0 {name=l492 lab=vss}
N 2920 1470 2920 1400 {lab=trim_p}
C {sg13g2_pr/sg13_lv_nmos.sym} 3050 1500 0 0 {name=Mswnb3 w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3030 1500 0 1 {name=l493 lab=t3_b}
C {lab_pin.sym} 3070 1500 0 0 {name=l494 lab=vss}
N 3070 1470 3070 1430 {lab=trim_n}
N 2920 1530 2920 1560 {lab=drain_bit3}
N 2920 1560 2995 1560 {lab=drain_bit3}
N 2995 1560 3070 1560 {lab=drain_bit3}
N 3070 1560 3070 1530 {lab=drain_bit3}
N 2995 1560 2995 1600 {lab=drain_bit3}
N 2995 1600 2995 1630 {lab=drain_bit3}
C {lab_pin.sym} 2995 1600 0 0 {name=l495 lab=drain_bit3}
C {sg13g2_pr/sg13_lv_nmos.sym} 2975 1660 0 0 {name=Mbit3 w=2.4u l=80u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2955 1660 0 1 {name=l496 lab=vunit}
C {lab_pin.sym} 2995 1660 0 0 {name=l497 lab=vss}
C {lab_pin.sym} 2995 1690 0 0 {name=l498 lab=vss}
T {8 units} 2920 1700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 1500 0 0 {name=Mswpb2 w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3180 1500 0 1 {name=l501 lab=t2}
C {lab_pin.sym} 3220 1500 0 0 {name=l502 lab=vss}
N 3220 1470 3220 1400 {lab=trim_p}
C {sg13g2_pr/sg13_lv_nmos.sym} 3350 1500 0 0 {name=Mswnb2 w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3330 1500 0 1 {name=l503 lab=t2_b}
C {lab_pin.sym} 3370 1500 0 0 {name=l504 lab=vss}
N 3370 1470 3370 1430 {lab=trim_n}
N 3220 1530 3220 1560 {lab=drain_bit2}
N 3220 1560 3295 1560 {lab=drain_bit2}
N 3295 1560 3370 1560 {lab=drain_bit2}
N 3370 1560 3370 1530 {lab=drain_bit2}
N 3295 1560 3295 1600 {lab=drain_bit2}
N 3295 1600 3295 1630 {lab=drain_bit2}
C {lab_pin.sym} 3295 1600 0 0 {name=l505 lab=drain_bit2}
C {sg13g2_pr/sg13_lv_nmos.sym} 3275 1660 0 0 {name=Mbit2 w=1.2u l=80u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3255 1660 0 1 {name=l506 lab=vunit}
C {lab_pin.sym} 3295 1660 0 0 {name=l507 lab=vss}
C {lab_pin.sym} 3295 1690 0 0 {name=l508 lab=vss}
T {4 units} 3220 1700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 1500 0 0 {name=Mswpb1 w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3480 1500 0 1 {name=l511 lab=t1}
C {lab_pin.sym} 3520 1500 0 0 {name=l512 lab=vss}
N 3520 1470 3520 1400 {lab=trim_p}
C {sg13g2_pr/sg13_lv_nmos.sym} 3650 1500 0 0 {name=Mswnb1 w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3630 1500 0 1 {name=l513 lab=t1_b}
C {lab_pin.sym} 3670 1500 0 0 {name=l514 lab=vss}
N 3670 1470 3670 1430 {lab=trim_n}
N 3520 1530 3520 1560 {lab=drain_bit1}
N 3520 1560 3595 1560 {lab=drain_bit1}
N 3595 1560 3670 1560 {lab=drain_bit1}
N 3670 1560 3670 1530 {lab=drain_bit1}
N 3595 1560 3595 1600 {lab=drain_bit1}
N 3595 1600 3595 1630 {lab=drain_bit1}
C {lab_pin.sym} 3595 1600 0 0 {name=l515 lab=drain_bit1}
C {sg13g2_pr/sg13_lv_nmos.sym} 3575 1660 0 0 {name=Mbit1 w=0.6u l=80u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3555 1660 0 1 {name=l516 lab=vunit}
C {lab_pin.sym} 3595 1660 0 0 {name=l517 lab=vss}
C {lab_pin.sym} 3595 1690 0 0 {name=l518 lab=vss}
T {2 units} 3520 1700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3800 1500 0 0 {name=Mswpb0 w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3780 1500 0 1 {name=l521 lab=t0}
C {lab_pin.sym} 3820 1500 0 0 {name=l522 lab=vss}
N 3820 1470 3820 1400 {lab=trim_p}
C {sg13g2_pr/sg13_lv_nmos.sym} 3950 1500 0 0 {name=Mswnb0 w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3930 1500 0 1 {name=l523 lab=t0_b}
C {lab_pin.sym} 3970 1500 0 0 {name=l524 lab=vss}
N 3970 1470 3970 1430 {lab=trim_n}
N 3820 1530 3820 1560 {lab=drain_bit0}
N 3820 1560 3895 1560 {lab=drain_bit0}
N 3895 1560 3970 1560 {lab=drain_bit0}
N 3970 1560 3970 1530 {lab=drain_bit0}
N 3895 1560 3895 1600 {lab=drain_bit0}
N 3895 1600 3895 1630 {lab=drain_bit0}
C {lab_pin.sym} 3895 1600 0 0 {name=l525 lab=drain_bit0}
C {sg13g2_pr/sg13_lv_nmos.sym} 3875 1660 0 0 {name=Mbit0 w=0.3u l=80u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3855 1660 0 1 {name=l526 lab=vunit}
C {lab_pin.sym} 3895 1660 0 0 {name=l527 lab=vss}
C {lab_pin.sym} 3895 1690 0 0 {name=l528 lab=vss}
T {unit, 0.3/80} 3820 1700 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 5600 160 0 0 {name=Ctrimp C=2f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 5600 130 0 0 {name=l601 lab=trim_p}
C {lab_pin.sym} 5600 190 0 0 {name=l602 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 5750 160 0 0 {name=Ctrimn C=2f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 5750 130 0 0 {name=l603 lab=trim_n}
C {lab_pin.sym} 5750 190 0 0 {name=l604 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 5900 160 0 0 {name=Cvunit C=10f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 5900 130 0 0 {name=l605 lab=vunit}
C {lab_pin.sym} 5900 190 0 0 {name=l606 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 6050 160 0 0 {name=Cvret C=3f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 6050 130 0 0 {name=l607 lab=vret}
C {lab_pin.sym} 6050 190 0 0 {name=l608 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 6200 160 0 0 {name=Cw_vstack C=1f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 6200 130 0 0 {name=l609 lab=vstack}
C {lab_pin.sym} 6200 190 0 0 {name=l610 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 6200 280 0 0 {name=Cw_ref_mid C=1f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 6200 250 0 0 {name=l637 lab=ref_mid}
C {lab_pin.sym} 6200 310 0 0 {name=l638 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 5600 280 0 0 {name=Cseg1 C=4f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 5600 250 0 0 {name=l611 lab=drain_seg1}
C {lab_pin.sym} 5600 310 0 0 {name=l612 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 5750 280 0 0 {name=Cseg2 C=4f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 5750 250 0 0 {name=l613 lab=drain_seg2}
C {lab_pin.sym} 5750 310 0 0 {name=l614 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 5900 280 0 0 {name=Cseg3 C=4f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 5900 250 0 0 {name=l615 lab=drain_seg3}
C {lab_pin.sym} 5900 310 0 0 {name=l616 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 6050 280 0 0 {name=Cseg4 C=4f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 6050 250 0 0 {name=l617 lab=drain_seg4}
C {lab_pin.sym} 6050 310 0 0 {name=l618 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 5600 400 0 0 {name=Cseg5 C=4f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 5600 370 0 0 {name=l619 lab=drain_seg5}
C {lab_pin.sym} 5600 430 0 0 {name=l620 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 5750 400 0 0 {name=Cseg6 C=4f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 5750 370 0 0 {name=l621 lab=drain_seg6}
C {lab_pin.sym} 5750 430 0 0 {name=l622 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 5900 400 0 0 {name=Cseg7 C=4f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 5900 370 0 0 {name=l623 lab=drain_seg7}
C {lab_pin.sym} 5900 430 0 0 {name=l624 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 6050 400 0 0 {name=Cbit5 C=4f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 6050 370 0 0 {name=l625 lab=drain_bit5}
C {lab_pin.sym} 6050 430 0 0 {name=l626 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 5600 520 0 0 {name=Cbit4 C=4f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 5600 490 0 0 {name=l627 lab=drain_bit4}
C {lab_pin.sym} 5600 550 0 0 {name=l628 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 5750 520 0 0 {name=Cbit3 C=4f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 5750 490 0 0 {name=l629 lab=drain_bit3}
C {lab_pin.sym} 5750 550 0 0 {name=l630 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 5900 520 0 0 {name=Cbit2 C=4f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 5900 490 0 0 {name=l631 lab=drain_bit2}
C {lab_pin.sym} 5900 550 0 0 {name=l632 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 6050 520 0 0 {name=Cbit1 C=4f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 6050 490 0 0 {name=l633 lab=drain_bit1}
C {lab_pin.sym} 6050 550 0 0 {name=l634 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 5600 640 0 0 {name=Cbit0 C=4f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 5600 610 0 0 {name=l635 lab=drain_bit0}
C {lab_pin.sym} 5600 670 0 0 {name=l636 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 5600 760 0 0 {name=Cth1 C=2f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 5600 730 0 0 {name=l641 lab=th1}
C {lab_pin.sym} 5600 790 0 0 {name=l642 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 5750 760 0 0 {name=Cth2 C=2f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 5750 730 0 0 {name=l643 lab=th2}
C {lab_pin.sym} 5750 790 0 0 {name=l644 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 5900 760 0 0 {name=Cth3 C=2f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 5900 730 0 0 {name=l645 lab=th3}
C {lab_pin.sym} 5900 790 0 0 {name=l646 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 6050 760 0 0 {name=Cth5 C=2f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 6050 730 0 0 {name=l647 lab=th5}
C {lab_pin.sym} 6050 790 0 0 {name=l648 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 5600 880 0 0 {name=Cth6 C=2f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 5600 850 0 0 {name=l649 lab=th6}
C {lab_pin.sym} 5600 910 0 0 {name=l650 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 5750 880 0 0 {name=Cth7 C=2f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 5750 850 0 0 {name=l651 lab=th7}
C {lab_pin.sym} 5750 910 0 0 {name=l652 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 5900 880 0 0 {name=Cth1b C=2f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 5900 850 0 0 {name=l653 lab=th1_b}
C {lab_pin.sym} 5900 910 0 0 {name=l654 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 6050 880 0 0 {name=Cth2b C=2f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 6050 850 0 0 {name=l655 lab=th2_b}
C {lab_pin.sym} 6050 910 0 0 {name=l656 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 5600 1000 0 0 {name=Cth3b C=2f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 5600 970 0 0 {name=l657 lab=th3_b}
C {lab_pin.sym} 5600 1030 0 0 {name=l658 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 5750 1000 0 0 {name=Cth5b C=2f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 5750 970 0 0 {name=l659 lab=th5_b}
C {lab_pin.sym} 5750 1030 0 0 {name=l660 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 5900 1000 0 0 {name=Cth6b C=2f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 5900 970 0 0 {name=l661 lab=th6_b}
C {lab_pin.sym} 5900 1030 0 0 {name=l662 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 6050 1000 0 0 {name=Cth7b C=2f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 6050 970 0 0 {name=l663 lab=th7_b}
C {lab_pin.sym} 6050 1030 0 0 {name=l664 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 5600 1120 0 0 {name=Ct8b C=2f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 5600 1090 0 0 {name=l665 lab=t8_b}
C {lab_pin.sym} 5600 1150 0 0 {name=l666 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 5750 1120 0 0 {name=Ct5b C=2f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 5750 1090 0 0 {name=l667 lab=t5_b}
C {lab_pin.sym} 5750 1150 0 0 {name=l668 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 5900 1120 0 0 {name=Ct4b C=2f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 5900 1090 0 0 {name=l669 lab=t4_b}
C {lab_pin.sym} 5900 1150 0 0 {name=l670 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 6050 1120 0 0 {name=Ct3b C=2f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 6050 1090 0 0 {name=l671 lab=t3_b}
C {lab_pin.sym} 6050 1150 0 0 {name=l672 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 5600 1240 0 0 {name=Ct2b C=2f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 5600 1210 0 0 {name=l673 lab=t2_b}
C {lab_pin.sym} 5600 1270 0 0 {name=l674 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 5750 1240 0 0 {name=Ct1b C=2f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 5750 1210 0 0 {name=l675 lab=t1_b}
C {lab_pin.sym} 5750 1270 0 0 {name=l676 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 5900 1240 0 0 {name=Ct0b C=2f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 5900 1210 0 0 {name=l677 lab=t0_b}
C {lab_pin.sym} 5900 1270 0 0 {name=l678 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 200 0 0 {name=Mcascsrc w=0.75u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 170 0 0 {name=l711 lab=vdd}
C {lab_pin.sym} 3020 200 0 0 {name=l712 lab=vdd}
C {lab_pin.sym} 2980 200 0 1 {name=l713 lab=vbp}
T {0.75/2 on vbp: a sixteenth of the bias tree's 6/1 PMOS unit, about 0.6 uA, keeps the budget} 3030 210 0 0 0.2 0.2 {}
N 3020 230 3020 260 {lab=vcasc}
N 3020 260 3020 310 {lab=vcasc}
N 2980 340 2980 260 {lab=vcasc}
N 2980 260 3020 260 {lab=vcasc}
C {lab_pin.sym} 3020 260 0 0 {name=l714 lab=vcasc}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 340 0 0 {name=Mcasctop w=0.5u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 340 0 0 {name=l715 lab=vss}
T {0.5/1 diode, Mrefcasc's density: one V_GS above vcasc_mid} 3030 350 0 0 0.2 0.2 {}
N 3020 370 3020 390 {lab=vcasc_mid}
N 3020 390 3020 410 {lab=vcasc_mid}
N 2980 440 2980 390 {lab=vcasc_mid}
N 2980 390 3020 390 {lab=vcasc_mid}
C {lab_pin.sym} 3020 390 0 0 {name=l716 lab=vcasc_mid}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 440 0 0 {name=Mcascbot w=0.15u l=1.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 440 0 0 {name=l717 lab=vss}
C {lab_pin.sym} 3020 470 0 0 {name=l718 lab=vss}
T {0.15/1.25 diode at Mref's density: copies vbn} 3030 450 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 6350 160 0 0 {name=Cw_vcasc C=1f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 6350 130 0 0 {name=l719 lab=vcasc}
C {lab_pin.sym} 6350 190 0 0 {name=l720 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 6350 280 0 0 {name=Cw_vcasc_mid C=1f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 6350 250 0 0 {name=l721 lab=vcasc_mid}
C {lab_pin.sym} 6350 310 0 0 {name=l722 lab=vss}
