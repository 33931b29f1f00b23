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
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=Mninp w=25u l=0.25u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=fold_up_n}
C {lab_pin.sym} -20 0 0 1 {name=l2 lab=inp}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=tail_n}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {25/0.25 for weak inversion at 10 uA, gm/I about 27, 6.25 um2 for offset} 70 -40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 0 0 0 {name=Mnref w=25u l=0.25u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 -30 0 0 {name=l5 lab=fold_up_p}
C {lab_pin.sym} 340 0 0 1 {name=l6 lab=ref}
C {lab_pin.sym} 380 30 0 0 {name=l7 lab=tail_n}
C {lab_pin.sym} 380 0 0 0 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 0 0 0 {name=Mtailn w=4u l=1u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 -30 0 0 {name=l9 lab=tail_n_source}
C {lab_pin.sym} 700 0 0 1 {name=l10 lab=vbn}
C {lab_pin.sym} 740 30 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 740 0 0 0 {name=l12 lab=vss}
T {two units on vbn, 20 uA tail} 790 -40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 0 0 0 {name=Mtailncasc w=16u l=0.15u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 -30 0 0 {name=l13 lab=tail_n}
C {lab_pin.sym} 1060 0 0 1 {name=l14 lab=vcg_n}
C {lab_pin.sym} 1100 30 0 0 {name=l15 lab=tail_n_source}
C {lab_pin.sym} 1100 0 0 0 {name=l16 lab=vss}
T {The tail is cascoded to stop its current rising with the common mode, which the fold compensation cannot see. 16/0.15, wide so the units keep about 0.2 V} 1150 -40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 160 0 0 {name=Mpinp w=57.5u l=0.25u ng=23 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 190 0 0 {name=l17 lab=fold_dn_n}
C {lab_pin.sym} -20 160 0 1 {name=l18 lab=inp}
C {lab_pin.sym} 20 130 0 0 {name=l19 lab=tail_p}
C {lab_pin.sym} 20 160 0 0 {name=l20 lab=tail_p}
T {The pair sits in its own well tied to tail_p, so body effect does not eat the overlap. 57.5/0.25 for weak inversion at 10 uA, 14 um2 for offset} 70 120 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 160 0 0 {name=Mpref w=57.5u l=0.25u ng=23 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 190 0 0 {name=l21 lab=fold_dn_p}
C {lab_pin.sym} 340 160 0 1 {name=l22 lab=ref}
C {lab_pin.sym} 380 130 0 0 {name=l23 lab=tail_p}
C {lab_pin.sym} 380 160 0 0 {name=l24 lab=tail_p}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 160 0 0 {name=Mtailp w=12u l=1u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 190 0 0 {name=l25 lab=tail_p_source}
C {lab_pin.sym} 700 160 0 1 {name=l26 lab=vbp}
C {lab_pin.sym} 740 130 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 740 160 0 0 {name=l28 lab=vdd}
T {two units on vbp, 20 uA tail} 790 120 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 160 0 0 {name=Mtailpcasc w=11.2u l=0.15u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 190 0 0 {name=l29 lab=tail_p}
C {lab_pin.sym} 1060 160 0 1 {name=l30 lab=vcg_p}
C {lab_pin.sym} 1100 130 0 0 {name=l31 lab=tail_p_source}
C {lab_pin.sym} 1100 160 0 0 {name=l32 lab=vdd}
T {cascode for the same reason, 11.2/0.15} 1150 120 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 320 0 0 {name=Mswn w=12.5u l=0.25u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 290 0 0 {name=l33 lab=switch_n}
C {lab_pin.sym} -20 320 0 1 {name=l34 lab=vsw_n}
C {lab_pin.sym} 20 350 0 0 {name=l35 lab=tail_n}
C {lab_pin.sym} 20 320 0 0 {name=l36 lab=vss}
T {A quarter of the pair width with a quarter-size replica, so the switch point is unchanged and the tail nodes carry less capacitance. 12.5/0.25} 70 280 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 320 0 0 {name=Mswp w=28.75u l=0.25u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 350 0 0 {name=l37 lab=switch_p}
C {lab_pin.sym} 340 320 0 1 {name=l38 lab=vsw_p}
C {lab_pin.sym} 380 290 0 0 {name=l39 lab=tail_p}
C {lab_pin.sym} 380 320 0 0 {name=l40 lab=tail_p}
T {28.75/0.25} 430 280 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 320 0 0 {name=Mwilpa w=6u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 350 0 0 {name=l41 lab=wilson_pz}
C {lab_pin.sym} 700 320 0 1 {name=l42 lab=wilson_pg}
C {lab_pin.sym} 740 290 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 740 320 0 0 {name=l44 lab=vdd}
T {Four-transistor Wilson with a level-shifted diode. The mirror gates sit one shift-diode V_SG below wilson_p, so wilson_p is only 0.1 to 0.2 V below vdd and XMwilpc can feed tail_p up to about 0.95 V at ss. With a plain Wilson diode the output ran out of room one V_SG earlier, in the middle of the hand-over. The shift diode runs on a half unit that is taken back out at wilson_pz, so the mirror never idles at zero current. 6/0.5 input and diode, small so wilson_pg stays a fast node} 790 280 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 320 0 0 {name=Mwilpb w=6u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 350 0 0 {name=l45 lab=wilson_p}
C {lab_pin.sym} 1060 320 0 1 {name=l46 lab=wilson_pg}
C {lab_pin.sym} 1100 290 0 0 {name=l47 lab=vdd}
C {lab_pin.sym} 1100 320 0 0 {name=l48 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 480 0 0 {name=Mwilpc w=48u l=0.5u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 510 0 0 {name=l49 lab=tail_p}
C {lab_pin.sym} -20 480 0 1 {name=l50 lab=switch_n}
C {lab_pin.sym} 20 450 0 0 {name=l51 lab=wilson_p}
C {lab_pin.sym} 20 480 0 0 {name=l52 lab=vdd}
T {output 48/0.5, wide for a low V_DS at 17 uA, and its matching input diode} 70 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 480 0 0 {name=Mwilpd w=48u l=0.5u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 510 0 0 {name=l53 lab=switch_n}
C {lab_pin.sym} 340 480 0 1 {name=l54 lab=switch_n}
C {lab_pin.sym} 380 450 0 0 {name=l55 lab=wilson_pz}
C {lab_pin.sym} 380 480 0 0 {name=l56 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 480 0 0 {name=Mwilpbal w=3.9u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 510 0 0 {name=l57 lab=switch_n}
C {lab_pin.sym} 700 480 0 1 {name=l58 lab=switch_n}
C {lab_pin.sym} 740 450 0 0 {name=l59 lab=wilson_p}
C {lab_pin.sym} 740 480 0 0 {name=l60 lab=vdd}
T {The fold-bias copies hang on wilson_pz beside XMwilpd, which always saturates. XMwilpbal, a diode from wilson_p into switch_n, balances their share so the mirror stays 1:1. A balance device draining to the rail ran 50 % high from DIBL. 3.9/0.5} 790 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 480 0 0 {name=Mwilpshift w=24u l=0.25u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 510 0 0 {name=l61 lab=wilson_pg}
C {lab_pin.sym} 1060 480 0 1 {name=l62 lab=wilson_pg}
C {lab_pin.sym} 1100 450 0 0 {name=l63 lab=wilson_p}
C {lab_pin.sym} 1100 480 0 0 {name=l64 lab=wilson_p}
T {24/0.25 shift diode, eight times the W/L of the mirror} 1150 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 640 0 0 {name=Mwilpsink w=2u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 610 0 0 {name=l65 lab=wilson_pg}
C {lab_pin.sym} -20 640 0 1 {name=l66 lab=vbn}
C {lab_pin.sym} 20 670 0 0 {name=l67 lab=wilson_pg_half}
C {lab_pin.sym} 20 640 0 0 {name=l68 lab=vss}
T {half units (two units in series) for the shift diode and its return at the input} 70 600 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 640 0 0 {name=Mwilpsinklow w=2u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 610 0 0 {name=l69 lab=wilson_pg_half}
C {lab_pin.sym} 340 640 0 1 {name=l70 lab=vbn}
C {lab_pin.sym} 380 670 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 380 640 0 0 {name=l72 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 640 0 0 {name=Mwilpret w=2u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 610 0 0 {name=l73 lab=wilson_pz}
C {lab_pin.sym} 700 640 0 1 {name=l74 lab=vbn}
C {lab_pin.sym} 740 670 0 0 {name=l75 lab=wilson_pz_half}
C {lab_pin.sym} 740 640 0 0 {name=l76 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 640 0 0 {name=Mwilpretlow w=2u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 610 0 0 {name=l77 lab=wilson_pz_half}
C {lab_pin.sym} 1060 640 0 1 {name=l78 lab=vbn}
C {lab_pin.sym} 1100 670 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 1100 640 0 0 {name=l80 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=Mwilna w=4u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 0 {name=l81 lab=wilson_nz}
C {lab_pin.sym} -20 800 0 1 {name=l82 lab=wilson_ng}
C {lab_pin.sym} 20 830 0 0 {name=l83 lab=vss}
C {lab_pin.sym} 20 800 0 0 {name=l84 lab=vss}
T {Same scheme, wilson_n sits 0.05 to 0.16 V above vss. 4/0.5 input and diode} 70 760 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 800 0 0 {name=Mwilnb w=4u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 770 0 0 {name=l85 lab=wilson_n}
C {lab_pin.sym} 340 800 0 1 {name=l86 lab=wilson_ng}
C {lab_pin.sym} 380 830 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 380 800 0 0 {name=l88 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 800 0 0 {name=Mwilnc w=32u l=1u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 770 0 0 {name=l89 lab=tail_n}
C {lab_pin.sym} 700 800 0 1 {name=l90 lab=switch_p}
C {lab_pin.sym} 740 830 0 0 {name=l91 lab=wilson_n}
C {lab_pin.sym} 740 800 0 0 {name=l92 lab=vss}
T {output 32/1 and its matching input diode, L = 1 um for DIBL} 790 760 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 800 0 0 {name=Mwilnd w=32u l=1u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 770 0 0 {name=l93 lab=switch_p}
C {lab_pin.sym} 1060 800 0 1 {name=l94 lab=switch_p}
C {lab_pin.sym} 1100 830 0 0 {name=l95 lab=wilson_nz}
C {lab_pin.sym} 1100 800 0 0 {name=l96 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 960 0 0 {name=Mwilnbal w=2.6u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 930 0 0 {name=l97 lab=switch_p}
C {lab_pin.sym} -20 960 0 1 {name=l98 lab=switch_p}
C {lab_pin.sym} 20 990 0 0 {name=l99 lab=wilson_n}
C {lab_pin.sym} 20 960 0 0 {name=l100 lab=vss}
T {2.6/1 balances the fold-bias copies on wilson_nz} 70 920 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 960 0 0 {name=Mwilnshift w=24u l=0.25u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 930 0 0 {name=l101 lab=wilson_ng}
C {lab_pin.sym} 340 960 0 1 {name=l102 lab=wilson_ng}
C {lab_pin.sym} 380 990 0 0 {name=l103 lab=wilson_n}
C {lab_pin.sym} 380 960 0 0 {name=l104 lab=vss}
T {24/0.25 shift diode, twelve times the W/L of the mirror} 430 920 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 960 0 0 {name=Mwilnsource w=6u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 990 0 0 {name=l105 lab=wilson_ng}
C {lab_pin.sym} 700 960 0 1 {name=l106 lab=vbp}
C {lab_pin.sym} 740 930 0 0 {name=l107 lab=wilson_ng_half}
C {lab_pin.sym} 740 960 0 0 {name=l108 lab=vdd}
T {half units for the shift diode and its return at the input} 790 920 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 960 0 0 {name=Mwilnsourcehigh w=6u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 990 0 0 {name=l109 lab=wilson_ng_half}
C {lab_pin.sym} 1060 960 0 1 {name=l110 lab=vbp}
C {lab_pin.sym} 1100 930 0 0 {name=l111 lab=vdd}
C {lab_pin.sym} 1100 960 0 0 {name=l112 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1120 0 0 {name=Mwilnret w=6u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1150 0 0 {name=l113 lab=wilson_nz}
C {lab_pin.sym} -20 1120 0 1 {name=l114 lab=vbp}
C {lab_pin.sym} 20 1090 0 0 {name=l115 lab=wilson_nz_half}
C {lab_pin.sym} 20 1120 0 0 {name=l116 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 1120 0 0 {name=Mwilnrethigh w=6u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 1150 0 0 {name=l117 lab=wilson_nz_half}
C {lab_pin.sym} 340 1120 0 1 {name=l118 lab=vbp}
C {lab_pin.sym} 380 1090 0 0 {name=l119 lab=vdd}
C {lab_pin.sym} 380 1120 0 0 {name=l120 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 1120 0 0 {name=Mfbpbase w=2u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 1090 0 0 {name=l121 lab=base_up}
C {lab_pin.sym} 700 1120 0 1 {name=l122 lab=vbn}
C {lab_pin.sym} 740 1150 0 0 {name=l123 lab=vss}
C {lab_pin.sym} 740 1120 0 0 {name=l124 lab=vss}
T {The diode carries its base plus copies of the switch currents, so each upper source follows the NMOS pair's own current and the PMOS common-gate current stays near 69 uA. unit on vbn, 10 uA base} 790 1080 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 1120 0 0 {name=Mfbpbasecasc w=2u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 1090 0 0 {name=l125 lab=fold_bias_p}
C {lab_pin.sym} 1060 1120 0 1 {name=l126 lab=casc_n}
C {lab_pin.sym} 1100 1150 0 0 {name=l127 lab=base_up}
C {lab_pin.sym} 1100 1120 0 0 {name=l128 lab=vss}
T {The cascode sits on a stacked-diode copy, so the unit works at the V_DS of the vbn diode on every corner. The fold sources multiply any base error eightfold. 2/1 like the stacked diode} 1150 1080 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1280 0 0 {name=Mfbpdiode w=6u l=1u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1310 0 0 {name=l129 lab=fold_ref_p}
C {lab_pin.sym} -20 1280 0 1 {name=l130 lab=fold_bias_p}
C {lab_pin.sym} 20 1250 0 0 {name=l131 lab=vdd}
C {lab_pin.sym} 20 1280 0 0 {name=l132 lab=vdd}
T {6/1 diode, 1:7.9 to the fold sources, same L} 70 1240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 1280 0 0 {name=Mfbpcasc w=1.6u l=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 1310 0 0 {name=l133 lab=fold_bias_p}
C {lab_pin.sym} 340 1280 0 1 {name=l134 lab=vcg_p}
C {lab_pin.sym} 380 1250 0 0 {name=l135 lab=fold_ref_p}
C {lab_pin.sym} 380 1280 0 0 {name=l136 lab=vdd}
T {The diode runs behind a cascode on vcg_p, so its V_DS matches the fold sources. 1.6/0.15, density of the common-gate device} 430 1240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 1280 0 0 {name=Mfbpsub w=3.24u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 1310 0 0 {name=l137 lab=fold_bias_p}
C {lab_pin.sym} 700 1280 0 1 {name=l138 lab=switch_n}
C {lab_pin.sym} 740 1250 0 0 {name=l139 lab=wilson_pz}
C {lab_pin.sym} 740 1280 0 0 {name=l140 lab=vdd}
T {3.24/0.5 beside XMwilpd, removes s_n/16} 790 1240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 1280 0 0 {name=Mfbpadd w=4.4u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 1250 0 0 {name=l141 lab=fold_bias_p}
C {lab_pin.sym} 1060 1280 0 1 {name=l142 lab=switch_p}
C {lab_pin.sym} 1100 1310 0 0 {name=l143 lab=fold_add_mid}
C {lab_pin.sym} 1100 1280 0 0 {name=l144 lab=vss}
T {Two 4.4/1 in series beside XMwilnd add about s_p/16. A single 2.2/1 moved by -20 % to +25 % over corners, as its narrow finger does not track the 4 um fingers.} 1150 1240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1440 0 0 {name=Mfbpaddlow w=4.4u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1410 0 0 {name=l145 lab=fold_add_mid}
C {lab_pin.sym} -20 1440 0 1 {name=l146 lab=switch_p}
C {lab_pin.sym} 20 1470 0 0 {name=l147 lab=wilson_nz}
C {lab_pin.sym} 20 1440 0 0 {name=l148 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 1440 0 0 {name=Mfbnbase w=6u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 1470 0 0 {name=l149 lab=base_dn}
C {lab_pin.sym} 340 1440 0 1 {name=l150 lab=vbp}
C {lab_pin.sym} 380 1410 0 0 {name=l151 lab=vdd}
C {lab_pin.sym} 380 1440 0 0 {name=l152 lab=vdd}
T {The diode carries 10 uA plus (s_n - s_p)/10, so each lower sink follows the PMOS pair's own current and the NMOS common-gate current stays near 43 uA. unit on vbp, 10 uA base} 430 1400 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 1440 0 0 {name=Mfbnbasecasc w=6u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 1470 0 0 {name=l153 lab=fold_bias_n}
C {lab_pin.sym} 700 1440 0 1 {name=l154 lab=casc_p}
C {lab_pin.sym} 740 1410 0 0 {name=l155 lab=base_dn}
C {lab_pin.sym} 740 1440 0 0 {name=l156 lab=vdd}
T {same scheme on the PMOS side, 6/1 like the stacked diode} 790 1400 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 1440 0 0 {name=Mfbndiode w=4u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 1410 0 0 {name=l157 lab=fold_ref_n}
C {lab_pin.sym} 1060 1440 0 1 {name=l158 lab=fold_bias_n}
C {lab_pin.sym} 1100 1470 0 0 {name=l159 lab=vss}
C {lab_pin.sym} 1100 1440 0 0 {name=l160 lab=vss}
T {4/2 diode, 1:5.3 to the fold sinks, same L} 1150 1400 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1600 0 0 {name=Mfbncasc w=4.6u l=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1570 0 0 {name=l161 lab=fold_bias_n}
C {lab_pin.sym} -20 1600 0 1 {name=l162 lab=vcg_n}
C {lab_pin.sym} 20 1630 0 0 {name=l163 lab=fold_ref_n}
C {lab_pin.sym} 20 1600 0 0 {name=l164 lab=vss}
T {cascode on vcg_n for the same reason, 4.6/0.15} 70 1560 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 1600 0 0 {name=Mfbnadd w=5.9u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 1630 0 0 {name=l165 lab=fold_bias_n}
C {lab_pin.sym} 340 1600 0 1 {name=l166 lab=switch_n}
C {lab_pin.sym} 380 1570 0 0 {name=l167 lab=wilson_pz}
C {lab_pin.sym} 380 1600 0 0 {name=l168 lab=vdd}
T {5.9/0.5 beside XMwilpd, adds about s_n/9, trimmed for the 2 um sinks} 430 1560 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 1600 0 0 {name=Mfbnsub w=3.6u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 1570 0 0 {name=l169 lab=fold_bias_n}
C {lab_pin.sym} 700 1600 0 1 {name=l170 lab=switch_p}
C {lab_pin.sym} 740 1630 0 0 {name=l171 lab=wilson_nz}
C {lab_pin.sym} 740 1600 0 0 {name=l172 lab=vss}
T {3.6/1 beside XMwilnd, removes about s_p/10, trimmed the same way} 790 1560 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 1600 0 0 {name=Mfoldup_p w=47.3u l=1u ng=14 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 1630 0 0 {name=l173 lab=fold_up_p}
C {lab_pin.sym} 1060 1600 0 1 {name=l174 lab=fold_bias_p}
C {lab_pin.sym} 1100 1570 0 0 {name=l175 lab=vdd}
C {lab_pin.sym} 1100 1600 0 0 {name=l176 lab=vdd}
T {47.3/1, about 78 uA at mid range. L = 1 um doubles the gate area of the 0.5 um version, which cuts the Vt mismatch by the square root of two and lowers gm, while the drain capacitance on fold_up stays the same.} 1150 1560 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1760 0 0 {name=Mfoldup_n w=47.3u l=1u ng=14 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1790 0 0 {name=l177 lab=fold_up_n}
C {lab_pin.sym} -20 1760 0 1 {name=l178 lab=fold_bias_p}
C {lab_pin.sym} 20 1730 0 0 {name=l179 lab=vdd}
C {lab_pin.sym} 20 1760 0 0 {name=l180 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 1760 0 0 {name=Mfolddn_p w=21.2u l=2u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 1730 0 0 {name=l181 lab=fold_dn_p}
C {lab_pin.sym} 340 1760 0 1 {name=l182 lab=fold_bias_n}
C {lab_pin.sym} 380 1790 0 0 {name=l183 lab=vss}
C {lab_pin.sym} 380 1760 0 0 {name=l184 lab=vss}
T {21.2/2, about 48 uA at mid range. At 1 um these were a leading offset term beside the pair, so L stays at 2 um. The width was doubled with the diode so that they keep saturation at ss and at 0.15 V, where a sink in triode loads fold_dn with its gate.} 430 1720 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 1760 0 0 {name=Mfolddn_n w=21.2u l=2u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 1730 0 0 {name=l185 lab=fold_dn_n}
C {lab_pin.sym} 700 1760 0 1 {name=l186 lab=fold_bias_n}
C {lab_pin.sym} 740 1790 0 0 {name=l187 lab=vss}
C {lab_pin.sym} 740 1760 0 0 {name=l188 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 1760 0 0 {name=Mcgp_p w=6u l=0.15u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 1790 0 0 {name=l189 lab=iop}
C {lab_pin.sym} 1060 1760 0 1 {name=l190 lab=vcg_p}
C {lab_pin.sym} 1100 1730 0 0 {name=l191 lab=fold_up_p}
C {lab_pin.sym} 1100 1760 0 0 {name=l192 lab=vdd}
T {Minimum-length devices keep the fold and receiver nodes small. PMOS 6/0.15 at about 69 uA, two fingers for less drain on the receiver} 1150 1720 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1920 0 0 {name=Mcgp_n w=6u l=0.15u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1950 0 0 {name=l193 lab=ion}
C {lab_pin.sym} -20 1920 0 1 {name=l194 lab=vcg_p}
C {lab_pin.sym} 20 1890 0 0 {name=l195 lab=fold_up_n}
C {lab_pin.sym} 20 1920 0 0 {name=l196 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 1920 0 0 {name=Mcgn_p w=6u l=0.15u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 1890 0 0 {name=l197 lab=iop}
C {lab_pin.sym} 340 1920 0 1 {name=l198 lab=vcg_n}
C {lab_pin.sym} 380 1950 0 0 {name=l199 lab=fold_dn_p}
C {lab_pin.sym} 380 1920 0 0 {name=l200 lab=vss}
T {NMOS 6/0.15 at about 43 uA} 430 1880 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 1920 0 0 {name=Mcgn_n w=6u l=0.15u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 1890 0 0 {name=l201 lab=ion}
C {lab_pin.sym} 700 1920 0 1 {name=l202 lab=vcg_n}
C {lab_pin.sym} 740 1950 0 0 {name=l203 lab=fold_dn_n}
C {lab_pin.sym} 740 1920 0 0 {name=l204 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 1920 0 0 {name=Mcascnbase w=6u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 1950 0 0 {name=l205 lab=casc_n}
C {lab_pin.sym} 1060 1920 0 1 {name=l206 lab=vbp}
C {lab_pin.sym} 1100 1890 0 0 {name=l207 lab=vdd}
C {lab_pin.sym} 1100 1920 0 0 {name=l208 lab=vdd}
T {unit on vbp into two stacked 2/1 diodes, casc_n at two V_GS} 1150 1880 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2080 0 0 {name=Mcascnstack w=2u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2050 0 0 {name=l209 lab=casc_n}
C {lab_pin.sym} -20 2080 0 1 {name=l210 lab=casc_n}
C {lab_pin.sym} 20 2110 0 0 {name=l211 lab=casc_n_mid}
C {lab_pin.sym} 20 2080 0 0 {name=l212 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 2080 0 0 {name=Mcascndiode w=2u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 2050 0 0 {name=l213 lab=casc_n_mid}
C {lab_pin.sym} 340 2080 0 1 {name=l214 lab=casc_n_mid}
C {lab_pin.sym} 380 2110 0 0 {name=l215 lab=vss}
C {lab_pin.sym} 380 2080 0 0 {name=l216 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 2080 0 0 {name=Mcascpbase w=2u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 2050 0 0 {name=l217 lab=casc_p}
C {lab_pin.sym} 700 2080 0 1 {name=l218 lab=vbn}
C {lab_pin.sym} 740 2110 0 0 {name=l219 lab=vss}
C {lab_pin.sym} 740 2080 0 0 {name=l220 lab=vss}
T {unit on vbn into two stacked 6/1 diodes, casc_p two V_SG below vdd} 790 2040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 2080 0 0 {name=Mcascpstack w=6u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 2110 0 0 {name=l221 lab=casc_p}
C {lab_pin.sym} 1060 2080 0 1 {name=l222 lab=casc_p}
C {lab_pin.sym} 1100 2050 0 0 {name=l223 lab=casc_p_mid}
C {lab_pin.sym} 1100 2080 0 0 {name=l224 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2240 0 0 {name=Mcascpdiode w=6u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2270 0 0 {name=l225 lab=casc_p_mid}
C {lab_pin.sym} -20 2240 0 1 {name=l226 lab=casc_p_mid}
C {lab_pin.sym} 20 2210 0 0 {name=l227 lab=vdd}
C {lab_pin.sym} 20 2240 0 0 {name=l228 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 2240 0 0 {name=Mcgpbase w=2u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 2210 0 0 {name=l229 lab=vcg_p}
C {lab_pin.sym} 340 2240 0 1 {name=l230 lab=vbn}
C {lab_pin.sym} 380 2270 0 0 {name=l231 lab=vss}
C {lab_pin.sym} 380 2240 0 0 {name=l232 lab=vss}
T {The long device runs in triode and sets the drop of the upper fold nodes. unit on vbn} 430 2200 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 2240 0 0 {name=Mcgpdrop w=2u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 2270 0 0 {name=l233 lab=cgp_drop}
C {lab_pin.sym} 700 2240 0 1 {name=l234 lab=vcg_p}
C {lab_pin.sym} 740 2210 0 0 {name=l235 lab=vdd}
C {lab_pin.sym} 740 2240 0 0 {name=l236 lab=vdd}
T {2/2 triode drop, sets the upper fold nodes about 0.2 V below vdd at ss} 790 2200 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 2240 0 0 {name=Mcgprep w=0.9u l=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 2270 0 0 {name=l237 lab=vcg_p}
C {lab_pin.sym} 1060 2240 0 1 {name=l238 lab=vcg_p}
C {lab_pin.sym} 1100 2210 0 0 {name=l239 lab=cgp_drop}
C {lab_pin.sym} 1100 2240 0 0 {name=l240 lab=vdd}
T {0.9/0.15, density of the common-gate device at 10 uA} 1150 2200 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2400 0 0 {name=Mcgnbase w=6u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2430 0 0 {name=l241 lab=vcg_n}
C {lab_pin.sym} -20 2400 0 1 {name=l242 lab=vbp}
C {lab_pin.sym} 20 2370 0 0 {name=l243 lab=vdd}
C {lab_pin.sym} 20 2400 0 0 {name=l244 lab=vdd}
T {unit on vbp} 70 2360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 2400 0 0 {name=Mcgndrop w=0.8u l=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 2370 0 0 {name=l245 lab=cgn_drop}
C {lab_pin.sym} 340 2400 0 1 {name=l246 lab=vcg_n}
C {lab_pin.sym} 380 2430 0 0 {name=l247 lab=vss}
C {lab_pin.sym} 380 2400 0 0 {name=l248 lab=vss}
T {0.8/3 triode drop, sets the lower fold nodes about 0.2 V above vss at ss so that the wider sinks saturate. A 0.8/4 drop squeezed the NMOS common-gate devices.} 430 2360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 2400 0 0 {name=Mcgnrep w=1.4u l=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 2370 0 0 {name=l249 lab=vcg_n}
C {lab_pin.sym} 700 2400 0 1 {name=l250 lab=vcg_n}
C {lab_pin.sym} 740 2430 0 0 {name=l251 lab=cgn_drop}
C {lab_pin.sym} 740 2400 0 0 {name=l252 lab=vss}
T {1.4/0.15, density of the common-gate device at 10 uA} 790 2360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 2400 0 0 {name=Mswnbase w=6u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 2430 0 0 {name=l253 lab=vsw_n}
C {lab_pin.sym} 1060 2400 0 1 {name=l254 lab=vbp}
C {lab_pin.sym} 1100 2370 0 0 {name=l255 lab=vdd}
C {lab_pin.sym} 1100 2400 0 0 {name=l256 lab=vdd}
T {vsw_n is one replica V_GS above a triode drop, so tail_n never falls below that drop. unit on vbp} 1150 2360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2560 0 0 {name=Mswndrop w=1.8u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2530 0 0 {name=l257 lab=swn_drop}
C {lab_pin.sym} -20 2560 0 1 {name=l258 lab=vsw_n}
C {lab_pin.sym} 20 2590 0 0 {name=l259 lab=vss}
C {lab_pin.sym} 20 2560 0 0 {name=l260 lab=vss}
T {1.8/1 triode drop, wide enough to keep some overlap at ss} 70 2520 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 2560 0 0 {name=Mswnrep w=6.25u l=0.25u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 2530 0 0 {name=l261 lab=vsw_n}
C {lab_pin.sym} 340 2560 0 1 {name=l262 lab=vsw_n}
C {lab_pin.sym} 380 2590 0 0 {name=l263 lab=swn_drop}
C {lab_pin.sym} 380 2560 0 0 {name=l264 lab=vss}
T {6.25/0.25, a quarter of one pair device, like the switch} 430 2520 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 2560 0 0 {name=Mswpbase w=2u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 2530 0 0 {name=l265 lab=vsw_p}
C {lab_pin.sym} 700 2560 0 1 {name=l266 lab=vbn}
C {lab_pin.sym} 740 2590 0 0 {name=l267 lab=vss}
C {lab_pin.sym} 740 2560 0 0 {name=l268 lab=vss}
T {unit on vbn} 790 2520 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 2560 0 0 {name=Mswpdrop w=7.5u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 2590 0 0 {name=l269 lab=swp_drop}
C {lab_pin.sym} 1060 2560 0 1 {name=l270 lab=vsw_p}
C {lab_pin.sym} 1100 2530 0 0 {name=l271 lab=vdd}
C {lab_pin.sym} 1100 2560 0 0 {name=l272 lab=vdd}
T {7.5/1 triode drop} 1150 2520 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2720 0 0 {name=Mswprep w=14.4u l=0.25u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2750 0 0 {name=l273 lab=vsw_p}
C {lab_pin.sym} -20 2720 0 1 {name=l274 lab=vsw_p}
C {lab_pin.sym} 20 2690 0 0 {name=l275 lab=swp_drop}
C {lab_pin.sym} 20 2720 0 0 {name=l276 lab=swp_drop}
T {14.4/0.25, a quarter of one pair device} 70 2680 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 360 2720 0 0 {name=Cfup C=5f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 360 2690 0 0 {name=l277 lab=fold_up_p}
C {lab_pin.sym} 360 2750 0 0 {name=l278 lab=vss}
T {WIRE LOAD} 430 2680 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 720 2720 0 0 {name=Cfun C=5f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 720 2690 0 0 {name=l279 lab=fold_up_n}
C {lab_pin.sym} 720 2750 0 0 {name=l280 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1080 2720 0 0 {name=Cfdp C=5f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1080 2690 0 0 {name=l281 lab=fold_dn_p}
C {lab_pin.sym} 1080 2750 0 0 {name=l282 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 2880 0 0 {name=Cfdn C=5f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 0 2850 0 0 {name=l283 lab=fold_dn_n}
C {lab_pin.sym} 0 2910 0 0 {name=l284 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 360 2880 0 0 {name=Ciop C=5f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 360 2850 0 0 {name=l285 lab=iop}
C {lab_pin.sym} 360 2910 0 0 {name=l286 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 720 2880 0 0 {name=Cion C=5f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 720 2850 0 0 {name=l287 lab=ion}
C {lab_pin.sym} 720 2910 0 0 {name=l288 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1080 2880 0 0 {name=Cswn C=5f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1080 2850 0 0 {name=l289 lab=switch_n}
C {lab_pin.sym} 1080 2910 0 0 {name=l290 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 3040 0 0 {name=Cswp C=5f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 0 3010 0 0 {name=l291 lab=switch_p}
C {lab_pin.sym} 0 3070 0 0 {name=l292 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 360 3040 0 0 {name=Ctailn C=3f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 360 3010 0 0 {name=l293 lab=tail_n}
C {lab_pin.sym} 360 3070 0 0 {name=l294 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 720 3040 0 0 {name=Ctailp C=3f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 720 3010 0 0 {name=l295 lab=tail_p}
C {lab_pin.sym} 720 3070 0 0 {name=l296 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1080 3040 0 0 {name=Cfbp C=3f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1080 3010 0 0 {name=l297 lab=fold_bias_p}
C {lab_pin.sym} 1080 3070 0 0 {name=l298 lab=vss}
T {fold source and sink gates, across both 14-finger devices} 1150 3000 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 0 3200 0 0 {name=Cfbn C=3f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 0 3170 0 0 {name=l299 lab=fold_bias_n}
C {lab_pin.sym} 0 3230 0 0 {name=l300 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 360 3200 0 0 {name=Cvcgp C=3f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 360 3170 0 0 {name=l301 lab=vcg_p}
C {lab_pin.sym} 360 3230 0 0 {name=l302 lab=vss}
T {common-gate and tail cascode gates, about 30 um} 430 3160 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 720 3200 0 0 {name=Cvcgn C=3f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 720 3170 0 0 {name=l303 lab=vcg_n}
C {lab_pin.sym} 720 3230 0 0 {name=l304 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1080 3200 0 0 {name=Cvswn C=2f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1080 3170 0 0 {name=l305 lab=vsw_n}
C {lab_pin.sym} 1080 3230 0 0 {name=l306 lab=vss}
T {switch gates, about 20 um} 1150 3160 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 0 3360 0 0 {name=Cvswp C=2f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 0 3330 0 0 {name=l307 lab=vsw_p}
C {lab_pin.sym} 0 3390 0 0 {name=l308 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 360 3360 0 0 {name=Ccascn C=2f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 360 3330 0 0 {name=l309 lab=casc_n}
C {lab_pin.sym} 360 3390 0 0 {name=l310 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 720 3360 0 0 {name=Ccascp C=2f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 720 3330 0 0 {name=l311 lab=casc_p}
C {lab_pin.sym} 720 3390 0 0 {name=l312 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1080 3360 0 0 {name=Cw_tail_n_source C=1f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1080 3330 0 0 {name=l313 lab=tail_n_source}
C {lab_pin.sym} 1080 3390 0 0 {name=l314 lab=vss}
T {local nets between stacked devices, about 10 um} 1150 3320 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 0 3520 0 0 {name=Cw_tail_p_source C=1f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 0 3490 0 0 {name=l315 lab=tail_p_source}
C {lab_pin.sym} 0 3550 0 0 {name=l316 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 360 3520 0 0 {name=Cw_wilson_pz C=1f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 360 3490 0 0 {name=l317 lab=wilson_pz}
C {lab_pin.sym} 360 3550 0 0 {name=l318 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 720 3520 0 0 {name=Cw_wilson_p C=1f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 720 3490 0 0 {name=l319 lab=wilson_p}
C {lab_pin.sym} 720 3550 0 0 {name=l320 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1080 3520 0 0 {name=Cw_wilson_pg C=1f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1080 3490 0 0 {name=l321 lab=wilson_pg}
C {lab_pin.sym} 1080 3550 0 0 {name=l322 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 3680 0 0 {name=Cw_wilson_pg_half C=1f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 0 3650 0 0 {name=l323 lab=wilson_pg_half}
C {lab_pin.sym} 0 3710 0 0 {name=l324 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 360 3680 0 0 {name=Cw_wilson_pz_half C=1f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 360 3650 0 0 {name=l325 lab=wilson_pz_half}
C {lab_pin.sym} 360 3710 0 0 {name=l326 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 720 3680 0 0 {name=Cw_wilson_nz C=1f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 720 3650 0 0 {name=l327 lab=wilson_nz}
C {lab_pin.sym} 720 3710 0 0 {name=l328 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1080 3680 0 0 {name=Cw_wilson_n C=1f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1080 3650 0 0 {name=l329 lab=wilson_n}
C {lab_pin.sym} 1080 3710 0 0 {name=l330 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 3840 0 0 {name=Cw_wilson_ng C=1f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 0 3810 0 0 {name=l331 lab=wilson_ng}
C {lab_pin.sym} 0 3870 0 0 {name=l332 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 360 3840 0 0 {name=Cw_wilson_ng_half C=1f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 360 3810 0 0 {name=l333 lab=wilson_ng_half}
C {lab_pin.sym} 360 3870 0 0 {name=l334 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 720 3840 0 0 {name=Cw_wilson_nz_half C=1f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 720 3810 0 0 {name=l335 lab=wilson_nz_half}
C {lab_pin.sym} 720 3870 0 0 {name=l336 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1080 3840 0 0 {name=Cw_fold_ref_p C=1f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1080 3810 0 0 {name=l337 lab=fold_ref_p}
C {lab_pin.sym} 1080 3870 0 0 {name=l338 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 4000 0 0 {name=Cw_fold_ref_n C=1f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 0 3970 0 0 {name=l339 lab=fold_ref_n}
C {lab_pin.sym} 0 4030 0 0 {name=l340 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 360 4000 0 0 {name=Cw_base_up C=1f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 360 3970 0 0 {name=l341 lab=base_up}
C {lab_pin.sym} 360 4030 0 0 {name=l342 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 720 4000 0 0 {name=Cw_base_dn C=1f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 720 3970 0 0 {name=l343 lab=base_dn}
C {lab_pin.sym} 720 4030 0 0 {name=l344 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1080 4000 0 0 {name=Cw_fold_add_mid C=1f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1080 3970 0 0 {name=l345 lab=fold_add_mid}
C {lab_pin.sym} 1080 4030 0 0 {name=l346 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 4160 0 0 {name=Cw_casc_n_mid C=1f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 0 4130 0 0 {name=l347 lab=casc_n_mid}
C {lab_pin.sym} 0 4190 0 0 {name=l348 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 360 4160 0 0 {name=Cw_casc_p_mid C=1f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 360 4130 0 0 {name=l349 lab=casc_p_mid}
C {lab_pin.sym} 360 4190 0 0 {name=l350 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 720 4160 0 0 {name=Cw_cgp_drop C=1f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 720 4130 0 0 {name=l351 lab=cgp_drop}
C {lab_pin.sym} 720 4190 0 0 {name=l352 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1080 4160 0 0 {name=Cw_cgn_drop C=1f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1080 4130 0 0 {name=l353 lab=cgn_drop}
C {lab_pin.sym} 1080 4190 0 0 {name=l354 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 4320 0 0 {name=Cw_swn_drop C=1f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 0 4290 0 0 {name=l355 lab=swn_drop}
C {lab_pin.sym} 0 4350 0 0 {name=l356 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 360 4320 0 0 {name=Cw_swp_drop C=1f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 360 4290 0 0 {name=l357 lab=swp_drop}
C {lab_pin.sym} 360 4350 0 0 {name=l358 lab=vss}
