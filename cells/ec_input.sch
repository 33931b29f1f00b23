v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 40 0 0 {name=p2 lab=vss}
C {iopin.sym} -200 80 0 0 {name=p3 lab=inp}
C {iopin.sym} -200 120 0 0 {name=p4 lab=ref}
C {iopin.sym} -200 160 0 0 {name=p5 lab=vbn}
C {iopin.sym} -200 200 0 0 {name=p6 lab=vbp}
C {iopin.sym} -200 240 0 0 {name=p7 lab=iop}
C {iopin.sym} -200 280 0 0 {name=p8 lab=ion}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=Mninp w=50u l=0.5u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=fold_up_n}
C {lab_pin.sym} -20 0 0 1 {name=l2 lab=inp}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=tail_n}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {50/0.5 for weak inversion, IC about 0.25 at 10 uA} 70 -40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 0 0 0 {name=Mnref w=50u l=0.5u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 -30 0 0 {name=l5 lab=fold_up_p}
C {lab_pin.sym} 340 0 0 1 {name=l6 lab=ref}
C {lab_pin.sym} 380 30 0 0 {name=l7 lab=tail_n}
C {lab_pin.sym} 380 0 0 0 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 0 0 0 {name=Mtailn w=4u l=1u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 -30 0 0 {name=l9 lab=tail_n}
C {lab_pin.sym} 700 0 0 1 {name=l10 lab=vbn}
C {lab_pin.sym} 740 30 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 740 0 0 0 {name=l12 lab=vss}
T {two units on vbn, 20 uA tail} 790 -40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 0 0 0 {name=Mpinp w=115u l=0.5u ng=23 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 30 0 0 {name=l13 lab=fold_dn_n}
C {lab_pin.sym} 1060 0 0 1 {name=l14 lab=inp}
C {lab_pin.sym} 1100 -30 0 0 {name=l15 lab=tail_p}
C {lab_pin.sym} 1100 0 0 0 {name=l16 lab=tail_p}
T {115/0.5 for weak inversion, IC about 0.25 at 10 uA} 1150 -40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 160 0 0 {name=Mpref w=115u l=0.5u ng=23 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 190 0 0 {name=l17 lab=fold_dn_p}
C {lab_pin.sym} -20 160 0 1 {name=l18 lab=ref}
C {lab_pin.sym} 20 130 0 0 {name=l19 lab=tail_p}
C {lab_pin.sym} 20 160 0 0 {name=l20 lab=tail_p}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 160 0 0 {name=Mtailp w=12u l=1u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 190 0 0 {name=l21 lab=tail_p}
C {lab_pin.sym} 340 160 0 1 {name=l22 lab=vbp}
C {lab_pin.sym} 380 130 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 380 160 0 0 {name=l24 lab=vdd}
T {two units on vbp, 20 uA tail} 430 120 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 160 0 0 {name=Mswn w=100u l=0.5u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 130 0 0 {name=l25 lab=switch_n}
C {lab_pin.sym} 700 160 0 1 {name=l26 lab=vsw_n}
C {lab_pin.sym} 740 190 0 0 {name=l27 lab=tail_n}
C {lab_pin.sym} 740 160 0 0 {name=l28 lab=vss}
T {when the common mode reaches its gate.} 790 120 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 160 0 0 {name=Mswp w=230u l=0.5u ng=46 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 190 0 0 {name=l29 lab=switch_p}
C {lab_pin.sym} 1060 160 0 1 {name=l30 lab=vsw_p}
C {lab_pin.sym} 1100 130 0 0 {name=l31 lab=tail_p}
C {lab_pin.sym} 1100 160 0 0 {name=l32 lab=tail_p}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 320 0 0 {name=Mwilpa w=96u l=2u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 350 0 0 {name=l33 lab=switch_n}
C {lab_pin.sym} -20 320 0 1 {name=l34 lab=wilson_pb}
C {lab_pin.sym} 20 290 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 20 320 0 0 {name=l36 lab=vdd}
T {channel holds the ratio although the input device sits at twice the diode's V_DS.} 70 280 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 320 0 0 {name=Mwilpb w=96u l=2u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 350 0 0 {name=l37 lab=wilson_pb}
C {lab_pin.sym} 340 320 0 1 {name=l38 lab=wilson_pb}
C {lab_pin.sym} 380 290 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 380 320 0 0 {name=l40 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 320 0 0 {name=Mwilpc w=24u l=0.5u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 350 0 0 {name=l41 lab=tail_p}
C {lab_pin.sym} 700 320 0 1 {name=l42 lab=switch_n}
C {lab_pin.sym} 740 290 0 0 {name=l43 lab=wilson_pb}
C {lab_pin.sym} 740 320 0 0 {name=l44 lab=vdd}
T {output device, 24/0.5} 790 280 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 320 0 0 {name=Mwilna w=32u l=2u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 290 0 0 {name=l45 lab=switch_p}
C {lab_pin.sym} 1060 320 0 1 {name=l46 lab=wilson_nb}
C {lab_pin.sym} 1100 350 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 1100 320 0 0 {name=l48 lab=vss}
T {32/2, same density as the PMOS side} 1150 280 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 480 0 0 {name=Mwilnb w=32u l=2u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 450 0 0 {name=l49 lab=wilson_nb}
C {lab_pin.sym} -20 480 0 1 {name=l50 lab=wilson_nb}
C {lab_pin.sym} 20 510 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 20 480 0 0 {name=l52 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 480 0 0 {name=Mwilnc w=8u l=0.5u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 450 0 0 {name=l53 lab=tail_n}
C {lab_pin.sym} 340 480 0 1 {name=l54 lab=switch_p}
C {lab_pin.sym} 380 510 0 0 {name=l55 lab=wilson_nb}
C {lab_pin.sym} 380 480 0 0 {name=l56 lab=vss}
T {output device, 8/0.5} 430 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 480 0 0 {name=Mfbpbase w=2u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 450 0 0 {name=l57 lab=fold_bias_p}
C {lab_pin.sym} 700 480 0 1 {name=l58 lab=vbn}
C {lab_pin.sym} 740 510 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 740 480 0 0 {name=l60 lab=vss}
T {unit on vbn, 10 uA base} 790 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 480 0 0 {name=Mfbpdiode w=12u l=1u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 510 0 0 {name=l61 lab=fold_bias_p}
C {lab_pin.sym} 1060 480 0 1 {name=l62 lab=fold_bias_p}
C {lab_pin.sym} 1100 450 0 0 {name=l63 lab=vdd}
C {lab_pin.sym} 1100 480 0 0 {name=l64 lab=vdd}
T {12/1 diode, two unit fingers} 1150 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 640 0 0 {name=Mfbpsub w=9.7u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 670 0 0 {name=l65 lab=fold_bias_p}
C {lab_pin.sym} -20 640 0 1 {name=l66 lab=wilson_pb}
C {lab_pin.sym} 20 610 0 0 {name=l67 lab=vdd}
C {lab_pin.sym} 20 640 0 0 {name=l68 lab=vdd}
T {1/10 of the PMOS Wilson, removes s_n/10} 70 600 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 640 0 0 {name=Mfbpadd w=3.2u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 610 0 0 {name=l69 lab=fold_bias_p}
C {lab_pin.sym} 340 640 0 1 {name=l70 lab=wilson_nb}
C {lab_pin.sym} 380 670 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 380 640 0 0 {name=l72 lab=vss}
T {1/10 of the NMOS Wilson, adds s_p/10} 430 600 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 640 0 0 {name=Mfbnbase w=6u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 670 0 0 {name=l73 lab=fold_bias_n}
C {lab_pin.sym} 700 640 0 1 {name=l74 lab=vbp}
C {lab_pin.sym} 740 610 0 0 {name=l75 lab=vdd}
C {lab_pin.sym} 740 640 0 0 {name=l76 lab=vdd}
T {unit on vbp, 10 uA base} 790 600 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 640 0 0 {name=Mfbndiode w=4u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 610 0 0 {name=l77 lab=fold_bias_n}
C {lab_pin.sym} 1060 640 0 1 {name=l78 lab=fold_bias_n}
C {lab_pin.sym} 1100 670 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 1100 640 0 0 {name=l80 lab=vss}
T {4/2 diode, unit W/L} 1150 600 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 800 0 0 {name=Mfbnadd w=16u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 830 0 0 {name=l81 lab=fold_bias_n}
C {lab_pin.sym} -20 800 0 1 {name=l82 lab=wilson_pb}
C {lab_pin.sym} 20 770 0 0 {name=l83 lab=vdd}
C {lab_pin.sym} 20 800 0 0 {name=l84 lab=vdd}
T {1/6 of the PMOS Wilson, adds s_n/6} 70 760 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 800 0 0 {name=Mfbnsub w=5.33u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 770 0 0 {name=l85 lab=fold_bias_n}
C {lab_pin.sym} 340 800 0 1 {name=l86 lab=wilson_nb}
C {lab_pin.sym} 380 830 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 380 800 0 0 {name=l88 lab=vss}
T {1/6 of the NMOS Wilson, removes s_p/6} 430 760 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 800 0 0 {name=Mfoldup_p w=59.4u l=1u ng=11 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 830 0 0 {name=l89 lab=fold_up_p}
C {lab_pin.sym} 700 800 0 1 {name=l90 lab=fold_bias_p}
C {lab_pin.sym} 740 770 0 0 {name=l91 lab=vdd}
C {lab_pin.sym} 740 800 0 0 {name=l92 lab=vdd}
T {59/1, 55 uA at mid range, 59 um2 for offset} 790 760 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 800 0 0 {name=Mfoldup_n w=59.4u l=1u ng=11 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 830 0 0 {name=l93 lab=fold_up_n}
C {lab_pin.sym} 1060 800 0 1 {name=l94 lab=fold_bias_p}
C {lab_pin.sym} 1100 770 0 0 {name=l95 lab=vdd}
C {lab_pin.sym} 1100 800 0 0 {name=l96 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 960 0 0 {name=Mfolddn_p w=12u l=2u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 930 0 0 {name=l97 lab=fold_dn_p}
C {lab_pin.sym} -20 960 0 1 {name=l98 lab=fold_bias_n}
C {lab_pin.sym} 20 990 0 0 {name=l99 lab=vss}
C {lab_pin.sym} 20 960 0 0 {name=l100 lab=vss}
T {12/2, 3 x the diode, 30 uA at mid range, 24 um2 for offset} 70 920 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 960 0 0 {name=Mfolddn_n w=12u l=2u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 930 0 0 {name=l101 lab=fold_dn_n}
C {lab_pin.sym} 340 960 0 1 {name=l102 lab=fold_bias_n}
C {lab_pin.sym} 380 990 0 0 {name=l103 lab=vss}
C {lab_pin.sym} 380 960 0 0 {name=l104 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 960 0 0 {name=Mcgp_p w=20u l=0.5u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 990 0 0 {name=l105 lab=iop}
C {lab_pin.sym} 700 960 0 1 {name=l106 lab=vcg_p}
C {lab_pin.sym} 740 930 0 0 {name=l107 lab=fold_up_p}
C {lab_pin.sym} 740 960 0 0 {name=l108 lab=vdd}
T {PMOS 10/0.5 at 45 uA, about 1 mS} 790 920 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 960 0 0 {name=Mcgp_n w=20u l=0.5u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 990 0 0 {name=l109 lab=ion}
C {lab_pin.sym} 1060 960 0 1 {name=l110 lab=vcg_p}
C {lab_pin.sym} 1100 930 0 0 {name=l111 lab=fold_up_n}
C {lab_pin.sym} 1100 960 0 0 {name=l112 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1120 0 0 {name=Mcgn_p w=20u l=0.5u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1090 0 0 {name=l113 lab=iop}
C {lab_pin.sym} -20 1120 0 1 {name=l114 lab=vcg_n}
C {lab_pin.sym} 20 1150 0 0 {name=l115 lab=fold_dn_p}
C {lab_pin.sym} 20 1120 0 0 {name=l116 lab=vss}
T {NMOS 10/0.5 at 20 uA, about 0.5 mS} 70 1080 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 1120 0 0 {name=Mcgn_n w=20u l=0.5u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 1090 0 0 {name=l117 lab=ion}
C {lab_pin.sym} 340 1120 0 1 {name=l118 lab=vcg_n}
C {lab_pin.sym} 380 1150 0 0 {name=l119 lab=fold_dn_n}
C {lab_pin.sym} 380 1120 0 0 {name=l120 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 1120 0 0 {name=Mcgpbase w=2u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 1090 0 0 {name=l121 lab=vcg_p}
C {lab_pin.sym} 700 1120 0 1 {name=l122 lab=vbn}
C {lab_pin.sym} 740 1150 0 0 {name=l123 lab=vss}
C {lab_pin.sym} 740 1120 0 0 {name=l124 lab=vss}
T {The long device runs in triode and sets the upper fold nodes about 0.2 V below vdd.} 790 1080 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 1120 0 0 {name=Mcgpdrop w=2u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 1150 0 0 {name=l125 lab=cgp_drop}
C {lab_pin.sym} 1060 1120 0 1 {name=l126 lab=vcg_p}
C {lab_pin.sym} 1100 1090 0 0 {name=l127 lab=vdd}
C {lab_pin.sym} 1100 1120 0 0 {name=l128 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1280 0 0 {name=Mcgprep w=4.4u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1310 0 0 {name=l129 lab=vcg_p}
C {lab_pin.sym} -20 1280 0 1 {name=l130 lab=vcg_p}
C {lab_pin.sym} 20 1250 0 0 {name=l131 lab=cgp_drop}
C {lab_pin.sym} 20 1280 0 0 {name=l132 lab=vdd}
T {2.2/0.5, same density as the common-gate device at 10 uA} 70 1240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 1280 0 0 {name=Mcgnbase w=6u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 1310 0 0 {name=l133 lab=vcg_n}
C {lab_pin.sym} 340 1280 0 1 {name=l134 lab=vbp}
C {lab_pin.sym} 380 1250 0 0 {name=l135 lab=vdd}
C {lab_pin.sym} 380 1280 0 0 {name=l136 lab=vdd}
T {NMOS CASCODE BIAS} 430 1240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 1280 0 0 {name=Mcgndrop w=1u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 1250 0 0 {name=l137 lab=cgn_drop}
C {lab_pin.sym} 700 1280 0 1 {name=l138 lab=vcg_n}
C {lab_pin.sym} 740 1310 0 0 {name=l139 lab=vss}
C {lab_pin.sym} 740 1280 0 0 {name=l140 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 1280 0 0 {name=Mcgnrep w=10u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 1250 0 0 {name=l141 lab=vcg_n}
C {lab_pin.sym} 1060 1280 0 1 {name=l142 lab=vcg_n}
C {lab_pin.sym} 1100 1310 0 0 {name=l143 lab=cgn_drop}
C {lab_pin.sym} 1100 1280 0 0 {name=l144 lab=vss}
T {5/0.5, same density as the common-gate device at 10 uA} 1150 1240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1440 0 0 {name=Mswnbase w=6u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1470 0 0 {name=l145 lab=vsw_n}
C {lab_pin.sym} -20 1440 0 1 {name=l146 lab=vbp}
C {lab_pin.sym} 20 1410 0 0 {name=l147 lab=vdd}
C {lab_pin.sym} 20 1440 0 0 {name=l148 lab=vdd}
T {vsw_n is one pair V_GS above a triode drop, so tail_n never falls below that drop.} 70 1400 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 1440 0 0 {name=Mswndrop w=1.2u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 1410 0 0 {name=l149 lab=swn_drop}
C {lab_pin.sym} 340 1440 0 1 {name=l150 lab=vsw_n}
C {lab_pin.sym} 380 1470 0 0 {name=l151 lab=vss}
C {lab_pin.sym} 380 1440 0 0 {name=l152 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 1440 0 0 {name=Mswnrep w=50u l=0.5u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 1410 0 0 {name=l153 lab=vsw_n}
C {lab_pin.sym} 700 1440 0 1 {name=l154 lab=vsw_n}
C {lab_pin.sym} 740 1470 0 0 {name=l155 lab=swn_drop}
C {lab_pin.sym} 740 1440 0 0 {name=l156 lab=vss}
T {50/0.5, replica of one pair device at 10 uA} 790 1400 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 1440 0 0 {name=Mswpbase w=2u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 1410 0 0 {name=l157 lab=vsw_p}
C {lab_pin.sym} 1060 1440 0 1 {name=l158 lab=vbn}
C {lab_pin.sym} 1100 1470 0 0 {name=l159 lab=vss}
C {lab_pin.sym} 1100 1440 0 0 {name=l160 lab=vss}
T {P SWITCH BIAS} 1150 1400 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1600 0 0 {name=Mswpdrop w=5u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1630 0 0 {name=l161 lab=swp_drop}
C {lab_pin.sym} -20 1600 0 1 {name=l162 lab=vsw_p}
C {lab_pin.sym} 20 1570 0 0 {name=l163 lab=vdd}
C {lab_pin.sym} 20 1600 0 0 {name=l164 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 1600 0 0 {name=Mswprep w=115u l=0.5u ng=23 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 1630 0 0 {name=l165 lab=vsw_p}
C {lab_pin.sym} 340 1600 0 1 {name=l166 lab=vsw_p}
C {lab_pin.sym} 380 1570 0 0 {name=l167 lab=swp_drop}
C {lab_pin.sym} 380 1600 0 0 {name=l168 lab=swp_drop}
T {115/0.5, replica of one pair device at 10 uA} 430 1560 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 720 1600 0 0 {name=Cfup C=5f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 720 1570 0 0 {name=l169 lab=fold_up_p}
C {lab_pin.sym} 720 1630 0 0 {name=l170 lab=vss}
T {WIRE LOAD} 790 1560 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1080 1600 0 0 {name=Cfun C=5f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1080 1570 0 0 {name=l171 lab=fold_up_n}
C {lab_pin.sym} 1080 1630 0 0 {name=l172 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 1760 0 0 {name=Cfdp C=5f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 0 1730 0 0 {name=l173 lab=fold_dn_p}
C {lab_pin.sym} 0 1790 0 0 {name=l174 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 360 1760 0 0 {name=Cfdn C=5f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 360 1730 0 0 {name=l175 lab=fold_dn_n}
C {lab_pin.sym} 360 1790 0 0 {name=l176 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 720 1760 0 0 {name=Ciop C=5f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 720 1730 0 0 {name=l177 lab=iop}
C {lab_pin.sym} 720 1790 0 0 {name=l178 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1080 1760 0 0 {name=Cion C=5f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1080 1730 0 0 {name=l179 lab=ion}
C {lab_pin.sym} 1080 1790 0 0 {name=l180 lab=vss}
