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
C {iopin.sym} -200 240 0 0 {name=p7 lab=iop}
C {iopin.sym} -200 280 0 0 {name=p8 lab=ion}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MDP w=2u l=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=iip}
C {lab_pin.sym} -20 0 0 1 {name=l2 lab=iip}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {2/0.75, W/L of 2.7. The receiver node of the input stage is the slowest node of the path, so the diode is small. With 1.5 um2 here and a 2 um2 pair the offset sigma rose by a quarter to a third over the 4 um2 cut, and 0.75 um2 diodes with a 1.5 um2 pair raised it by two thirds.} 70 -40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 0 0 0 {name=MDN w=2u l=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 -30 0 0 {name=l5 lab=iin}
C {lab_pin.sym} 340 0 0 1 {name=l6 lab=iin}
C {lab_pin.sym} 380 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 380 0 0 0 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 0 0 0 {name=MPP w=8u l=0.25u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 -30 0 0 {name=l9 lab=src_n}
C {lab_pin.sym} 700 0 0 1 {name=l10 lab=iip}
C {lab_pin.sym} 740 30 0 0 {name=l11 lab=tail}
C {lab_pin.sym} 740 0 0 0 {name=l12 lab=vss}
T {8/0.25, 2 um2. Their gate is most of the receiver node, so the pair is half the first cut. Drains fold into the cascode sources, crossed to keep the stage non-inverting.} 790 -40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 0 0 0 {name=MPN w=8u l=0.25u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 -30 0 0 {name=l13 lab=src_p}
C {lab_pin.sym} 1060 0 0 1 {name=l14 lab=iin}
C {lab_pin.sym} 1100 30 0 0 {name=l15 lab=tail}
C {lab_pin.sym} 1100 0 0 0 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 160 0 0 {name=MTAIL w=6u l=1u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 130 0 0 {name=l17 lab=tail}
C {lab_pin.sym} -20 160 0 1 {name=l18 lab=vbn}
C {lab_pin.sym} 20 190 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 20 160 0 0 {name=l20 lab=vss}
T {3 units, 30 uA sets the output limit at 15 uA per side The 4/1 diodes leave this tail only about 0.13 V at tt, at the edge of saturation. The limit still holds once one side takes the whole tail.} 70 120 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 160 0 0 {name=MSRCP w=24u l=1u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 190 0 0 {name=l21 lab=src_p}
C {lab_pin.sym} 340 160 0 1 {name=l22 lab=vbp}
C {lab_pin.sym} 380 130 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 380 160 0 0 {name=l24 lab=vdd}
T {4 units per side, 40 uA minus 15 uA of pair current leaves 25 uA common mode} 430 120 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 160 0 0 {name=MSRCN w=24u l=1u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 190 0 0 {name=l25 lab=src_n}
C {lab_pin.sym} 700 160 0 1 {name=l26 lab=vbp}
C {lab_pin.sym} 740 130 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 740 160 0 0 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 160 0 0 {name=MCASP w=4u l=0.2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 190 0 0 {name=l29 lab=iop}
C {lab_pin.sym} 1060 160 0 1 {name=l30 lab=cas_gate}
C {lab_pin.sym} 1100 130 0 0 {name=l31 lab=src_p}
C {lab_pin.sym} 1100 160 0 0 {name=l32 lab=vdd}
T {The cascodes hide the source and pair drains from the next stage's input node. 4/0.2, at least 10 uA even with the whole tail on one side} 1150 120 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 320 0 0 {name=MCASN w=4u l=0.2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 350 0 0 {name=l33 lab=ion}
C {lab_pin.sym} -20 320 0 1 {name=l34 lab=cas_gate}
C {lab_pin.sym} 20 290 0 0 {name=l35 lab=src_n}
C {lab_pin.sym} 20 320 0 0 {name=l36 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 320 0 0 {name=MCASD w=1u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 350 0 0 {name=l37 lab=cas_gate}
C {lab_pin.sym} 340 320 0 1 {name=l38 lab=cas_gate}
C {lab_pin.sym} 380 290 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 380 320 0 0 {name=l40 lab=vdd}
T {1/1 diode at 10 uA splits vdd minus the next receiver evenly between the sources and the cascodes. With 1/1.5 the cascodes fell into triode at 1.14 V and 85 C and the spread at 1.14 V with ff devices grew by 0.2 ns. A 3/1 diode starves the sources instead.} 430 280 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 320 0 0 {name=MCASB w=2u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 290 0 0 {name=l41 lab=cas_gate}
C {lab_pin.sym} 700 320 0 1 {name=l42 lab=vbn}
C {lab_pin.sym} 740 350 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 740 320 0 0 {name=l44 lab=vss}
T {one unit} 790 280 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 320 0 0 {name=MLIMP1 w=0.5u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 290 0 0 {name=l45 lab=iip}
C {lab_pin.sym} 1060 320 0 1 {name=l46 lab=iip}
C {lab_pin.sym} 1100 350 0 0 {name=l47 lab=lim_p}
C {lab_pin.sym} 1100 320 0 0 {name=l48 lab=vss}
T {0.5/0.5, two in series each way, off below about 0.7 V of input excursion} 1150 280 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 480 0 0 {name=MLIMP2 w=0.5u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 450 0 0 {name=l49 lab=lim_p}
C {lab_pin.sym} -20 480 0 1 {name=l50 lab=lim_p}
C {lab_pin.sym} 20 510 0 0 {name=l51 lab=iin}
C {lab_pin.sym} 20 480 0 0 {name=l52 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 480 0 0 {name=MLIMN1 w=0.5u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 450 0 0 {name=l53 lab=iin}
C {lab_pin.sym} 340 480 0 1 {name=l54 lab=iin}
C {lab_pin.sym} 380 510 0 0 {name=l55 lab=lim_n}
C {lab_pin.sym} 380 480 0 0 {name=l56 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 480 0 0 {name=MLIMN2 w=0.5u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 450 0 0 {name=l57 lab=lim_n}
C {lab_pin.sym} 700 480 0 1 {name=l58 lab=lim_n}
C {lab_pin.sym} 740 510 0 0 {name=l59 lab=iip}
C {lab_pin.sym} 740 480 0 0 {name=l60 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1080 480 0 0 {name=CWP C=2f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1080 450 0 0 {name=l61 lab=iop}
C {lab_pin.sym} 1080 510 0 0 {name=l62 lab=vss}
T {20 um route to the next stage} 1150 440 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 0 640 0 0 {name=CWN C=2f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 0 610 0 0 {name=l63 lab=ion}
C {lab_pin.sym} 0 670 0 0 {name=l64 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 360 640 0 0 {name=CWIP C=3f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 360 610 0 0 {name=l65 lab=iip}
C {lab_pin.sym} 360 670 0 0 {name=l66 lab=vss}
T {input node over the diode, pair gate and limiters, about 30 um} 430 600 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 720 640 0 0 {name=CWIN C=3f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 720 610 0 0 {name=l67 lab=iin}
C {lab_pin.sym} 720 670 0 0 {name=l68 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1080 640 0 0 {name=CWSP C=3f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1080 610 0 0 {name=l69 lab=src_p}
C {lab_pin.sym} 1080 670 0 0 {name=l70 lab=vss}
T {crossed pair drain to its source and cascode, about 30 um} 1150 600 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 0 800 0 0 {name=CWSN C=3f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 0 770 0 0 {name=l71 lab=src_n}
C {lab_pin.sym} 0 830 0 0 {name=l72 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 360 800 0 0 {name=CWT C=1f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 360 770 0 0 {name=l73 lab=tail}
C {lab_pin.sym} 360 830 0 0 {name=l74 lab=vss}
T {short local nets, about 10 um} 430 760 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 720 800 0 0 {name=CWG C=1f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 720 770 0 0 {name=l75 lab=cas_gate}
C {lab_pin.sym} 720 830 0 0 {name=l76 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1080 800 0 0 {name=CWLP C=1f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1080 770 0 0 {name=l77 lab=lim_p}
C {lab_pin.sym} 1080 830 0 0 {name=l78 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 960 0 0 {name=CWLN C=1f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 0 930 0 0 {name=l79 lab=lim_n}
C {lab_pin.sym} 0 990 0 0 {name=l80 lab=vss}
