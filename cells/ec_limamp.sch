v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {RECEIVERS AND LIMITERS} 160 200 0 0 0.3 0.3 {}
T {PAIR} 500 560 0 0 0.3 0.3 {}
T {SOURCES AND FOLDED CASCODES} 860 200 0 0 0.3 0.3 {}
T {NOTES
The input diodes are 0.4/0.5 in strong inversion. Their low gm sets the stage gain near 2, and their
0.75 V of V_GS gives the pair and the tail their headroom.
The pair is 4/0.15 in moderate inversion at 13 uA, the most gm per fF of gate and drain. Its drains
fold into the cascode sources, crossed to keep the stage non-inverting. This leaves the pair headroom
above a low receiver and keeps its drains off the output.
The 30 uA tail (three bias units) sets the output limit at about 14 uA a side. Each source is four
3/0.5 fingers, the W/L of the bias unit at a quarter of its area, which halves the source drain on
the fold node. The short fingers carry about 32 uA, not 40 uA, so the next receiver sits near 19 uA,
1.35 to 1.41 times the limit over the corners (limamp_rest, schematic).
The cascodes hide the sources and pair drains from the next stage's input node, and carry at least
5 uA even with the whole tail on one side. The 1.3/1 diode at 10 uA splits vdd less the next receiver
about evenly between the sources and the cascodes where it is tightest, ss at 85 C and 1.14 V: both
sit 10 to 40 mV below their vdss there (design-time operating point). A 1/1 diode left the sources
above it and the cascodes 60 to 90 mV below, and with 1/1.5 the spread at 1.14 V with ff devices grew
by 0.2 ns. A 3/1 diode starves the sources.
The limiters are two 0.5/0.5 diodes in series each way between the inputs, off below about 0.7 V of
input excursion.
The wire loads stand for the planned routes while the cell is undrawn: 20 um to the next stage and
over the receiver, about 30 um over each fold node, 10 um for local nets. LVS leaves them out
(lvs_ignore=open).} 40 1000 0 0 0.2 0.2 {}
C {iopin.sym} 0 40 0 0 {name=p1 lab=vdd}
C {iopin.sym} 0 80 0 0 {name=p2 lab=vss}
C {iopin.sym} 0 120 0 0 {name=p3 lab=vbn}
C {iopin.sym} 0 160 0 0 {name=p4 lab=vbp}
C {iopin.sym} 0 400 0 1 {name=p5 lab=iip}
C {iopin.sym} 0 900 0 1 {name=p6 lab=iin}
C {iopin.sym} 1400 520 0 0 {name=p7 lab=iop}
C {iopin.sym} 1400 600 0 0 {name=p8 lab=ion}
N 0 400 180 400 {lab=iip}
N 180 400 180 500 {lab=iip}
N 180 500 220 500 {lab=iip}
N 180 400 260 400 {lab=iip}
N 260 400 260 470 {lab=iip}
N 260 400 360 400 {lab=iip}
N 360 400 360 510 {lab=iip}
N 360 510 360 530 {lab=iip}
N 360 510 300 510 {lab=iip}
N 300 510 300 560 {lab=iip}
N 300 560 320 560 {lab=iip}
N 360 400 420 400 {lab=iip}
N 420 400 420 670 {lab=iip}
N 420 400 460 400 {lab=iip}
N 460 400 460 650 {lab=iip}
N 460 650 500 650 {lab=iip}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 500 0 0 {name=MDP w=0.4u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 530 0 0 {name=l1 lab=vss}
C {lab_pin.sym} 260 500 0 0 {name=l2 lab=vss}
T {0.4/0.5} 150 440 0 0 0.2 0.2 {}
N 0 900 180 900 {lab=iin}
N 180 900 180 800 {lab=iin}
N 180 800 220 800 {lab=iin}
N 180 900 260 900 {lab=iin}
N 260 900 260 830 {lab=iin}
N 260 900 360 900 {lab=iin}
N 360 900 420 900 {lab=iin}
N 420 900 820 900 {lab=iin}
N 820 900 820 650 {lab=iin}
N 820 650 780 650 {lab=iin}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 800 2 1 {name=MDN w=0.4u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 770 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 260 800 0 0 {name=l4 lab=vss}
T {0.4/0.5} 150 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 560 0 0 {name=MLIMP1 w=0.5u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 360 560 0 0 {name=l5 lab=vss}
N 360 590 360 640 {lab=lim_p}
N 360 640 360 670 {lab=lim_p}
N 360 640 300 640 {lab=lim_p}
N 300 640 300 700 {lab=lim_p}
N 300 700 320 700 {lab=lim_p}
C {lab_pin.sym} 300 640 0 1 {name=l6 lab=lim_p}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 700 0 0 {name=MLIMP2 w=0.5u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 360 700 0 0 {name=l7 lab=vss}
N 360 730 360 900 {lab=iin}
T {0.5/0.5 each} 230 600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 840 2 1 {name=MLIMN1 w=0.5u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 840 0 0 {name=l8 lab=vss}
N 420 870 420 885 {lab=iin}
N 420 885 420 900 {lab=iin}
N 420 885 380 885 {lab=iin}
N 380 885 380 840 {lab=iin}
N 420 810 420 770 {lab=lim_n}
N 420 770 420 730 {lab=lim_n}
N 420 770 380 770 {lab=lim_n}
N 380 770 380 700 {lab=lim_n}
C {lab_pin.sym} 380 770 0 1 {name=l9 lab=lim_n}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 700 2 1 {name=MLIMN2 w=0.5u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 700 0 0 {name=l10 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 650 0 0 {name=MPP w=4u l=0.15u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 650 0 0 {name=l11 lab=vss}
T {4/0.15 ng=2} 470 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 650 0 1 {name=MPN w=4u l=0.15u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 650 0 1 {name=l12 lab=vss}
T {4/0.15 ng=2} 750 590 0 0 0.2 0.2 {}
N 540 680 540 720 {lab=tail}
N 540 720 640 720 {lab=tail}
N 640 720 740 720 {lab=tail}
N 740 720 740 680 {lab=tail}
N 640 720 640 750 {lab=tail}
C {lab_pin.sym} 640 720 0 0 {name=l13 lab=tail}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 780 0 0 {name=MTAIL w=6u l=1u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 600 780 0 1 {name=l14 lab=vbn}
C {lab_pin.sym} 640 810 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 640 780 0 0 {name=l16 lab=vss}
T {6/1 ng=3, 30 uA} 660 820 0 0 0.2 0.2 {}
N 740 620 740 380 {lab=src_p}
N 740 380 920 380 {lab=src_p}
N 920 330 920 380 {lab=src_p}
N 920 380 920 430 {lab=src_p}
C {lab_pin.sym} 740 380 0 1 {name=l17 lab=src_p}
N 540 620 540 340 {lab=src_n}
N 540 340 1220 340 {lab=src_n}
N 1220 330 1220 340 {lab=src_n}
N 1220 340 1220 430 {lab=src_n}
C {lab_pin.sym} 540 340 0 1 {name=l18 lab=src_n}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 300 0 0 {name=MSRCP w=12u l=0.5u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 270 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 920 300 0 0 {name=l20 lab=vdd}
C {lab_pin.sym} 880 300 0 1 {name=l21 lab=vbp}
T {12/0.5 ng=4, about 32 uA} 940 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 300 0 0 {name=MSRCN w=12u l=0.5u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 270 0 0 {name=l22 lab=vdd}
C {lab_pin.sym} 1220 300 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 1180 300 0 1 {name=l24 lab=vbp}
T {12/0.5 ng=4, about 32 uA} 1240 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 460 0 0 {name=MCASP w=4u l=0.2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 460 0 0 {name=l25 lab=vdd}
T {4/0.2 ng=2} 940 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 460 0 0 {name=MCASN w=4u l=0.2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 460 0 0 {name=l26 lab=vdd}
T {4/0.2 ng=2} 1240 470 0 0 0.2 0.2 {}
N 880 460 860 460 {lab=cas_gate}
N 860 460 860 540 {lab=cas_gate}
N 860 540 1000 540 {lab=cas_gate}
N 1000 540 1160 540 {lab=cas_gate}
N 1160 540 1160 460 {lab=cas_gate}
N 1160 460 1180 460 {lab=cas_gate}
N 1000 540 1000 620 {lab=cas_gate}
N 1000 620 1030 620 {lab=cas_gate}
N 1000 620 1000 680 {lab=cas_gate}
N 1000 680 1070 680 {lab=cas_gate}
N 1070 650 1070 680 {lab=cas_gate}
N 1070 680 1070 730 {lab=cas_gate}
C {lab_pin.sym} 860 540 0 1 {name=l27 lab=cas_gate}
C {sg13g2_pr/sg13_lv_pmos.sym} 1050 620 0 0 {name=MCASD w=1.3u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1070 590 0 0 {name=l28 lab=vdd}
C {lab_pin.sym} 1070 620 0 0 {name=l29 lab=vdd}
T {1.3/1, 10 uA} 1090 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1050 760 0 0 {name=MCASB w=2u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1030 760 0 1 {name=l30 lab=vbn}
C {lab_pin.sym} 1070 790 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 1070 760 0 0 {name=l32 lab=vss}
T {2/1, one unit} 1090 770 0 0 0.2 0.2 {}
N 920 490 920 520 {lab=iop}
N 920 520 1300 520 {lab=iop}
N 1300 520 1400 520 {lab=iop}
N 1300 520 1300 530 {lab=iop}
N 1220 490 1220 600 {lab=ion}
N 1220 600 1360 600 {lab=ion}
N 1360 600 1400 600 {lab=ion}
N 1360 600 1360 630 {lab=ion}
C {sg13g2_pr/cap_cpara.sym} 1300 560 0 0 {name=CWP C=2f model=cparasitic spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} 1300 590 0 1 {name=l33 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1360 660 0 0 {name=CWN C=2f model=cparasitic spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} 1360 690 0 0 {name=l34 lab=vss}
T {wire 2f each} 1280 700 0 0 0.2 0.2 {}
T {WIRE LOADS} 360 0 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 400 110 0 0 {name=CWIP C=2f model=cparasitic spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} 400 80 0 0 {name=lw1 lab=iip}
C {lab_pin.sym} 400 140 0 0 {name=lw2 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 500 110 0 0 {name=CWIN C=2f model=cparasitic spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} 500 80 0 0 {name=lw3 lab=iin}
C {lab_pin.sym} 500 140 0 0 {name=lw4 lab=vss}
T {receiver, 20 um} 390 150 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 620 110 0 0 {name=CWSP C=3f model=cparasitic spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} 620 80 0 0 {name=lw5 lab=src_p}
C {lab_pin.sym} 620 140 0 0 {name=lw6 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 720 110 0 0 {name=CWSN C=3f model=cparasitic spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} 720 80 0 0 {name=lw7 lab=src_n}
C {lab_pin.sym} 720 140 0 0 {name=lw8 lab=vss}
T {fold nodes, 30 um} 610 150 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 840 110 0 0 {name=CWT C=1f model=cparasitic spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} 840 80 0 0 {name=lw9 lab=tail}
C {lab_pin.sym} 840 140 0 0 {name=lw10 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 940 110 0 0 {name=CWG C=1f model=cparasitic spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} 940 80 0 0 {name=lw11 lab=cas_gate}
C {lab_pin.sym} 940 140 0 0 {name=lw12 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1040 110 0 0 {name=CWLP C=1f model=cparasitic spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} 1040 80 0 0 {name=lw13 lab=lim_p}
C {lab_pin.sym} 1040 140 0 0 {name=lw14 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1140 110 0 0 {name=CWLN C=1f model=cparasitic spiceprefix=X lvs_ignore=open}
C {lab_pin.sym} 1140 80 0 0 {name=lw15 lab=lim_n}
C {lab_pin.sym} 1140 140 0 0 {name=lw16 lab=vss}
T {local nets, 10 um} 830 150 0 0 0.15 0.15 {}
