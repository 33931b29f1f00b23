v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 40 0 0 {name=p2 lab=vss}
C {iopin.sym} -200 80 0 0 {name=p3 lab=cmp}
C {iopin.sym} -200 120 0 0 {name=p4 lab=out}
C {iopin.sym} -200 160 0 0 {name=p5 lab=outb}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=Min_p w=3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=cmp_b}
C {lab_pin.sym} -20 0 0 1 {name=l2 lab=cmp}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {PMOS at six times the NMOS width raises the trip point and trims rise against fall} 70 -40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 0 0 0 {name=Min_n w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 -30 0 0 {name=l5 lab=cmp_b}
C {lab_pin.sym} 340 0 0 1 {name=l6 lab=cmp}
C {lab_pin.sym} 380 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 380 0 0 0 {name=l8 lab=vss}
T {small, light load on cmp} 430 -40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 0 0 0 {name=Mout_p w=3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 30 0 0 {name=l9 lab=out}
C {lab_pin.sym} 700 0 0 1 {name=l10 lab=cmp_b}
C {lab_pin.sym} 740 -30 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 740 0 0 0 {name=l12 lab=vdd}
T {50 fF edge near 0.25 ns} 790 -40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 0 0 0 {name=Mout_n w=1.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 -30 0 0 {name=l13 lab=out}
C {lab_pin.sym} 1060 0 0 1 {name=l14 lab=cmp_b}
C {lab_pin.sym} 1100 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 1100 0 0 0 {name=l16 lab=vss}
T {1.5/0.13. At 1 um the falling edge into 50 fF came about 0.1 ns late at ss and cold, which added to the delay spread.} 1150 -40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 160 0 0 {name=Moutb_p w=4u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 190 0 0 {name=l17 lab=outb}
C {lab_pin.sym} -20 160 0 1 {name=l18 lab=out}
C {lab_pin.sym} 20 130 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 20 160 0 0 {name=l20 lab=vdd}
T {loop gate and R1 are about 30 fF} 70 120 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 160 0 0 {name=Moutb_n w=1.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 130 0 0 {name=l21 lab=outb}
C {lab_pin.sym} 340 160 0 1 {name=l22 lab=out}
C {lab_pin.sym} 380 190 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 380 160 0 0 {name=l24 lab=vss}
T {loop gate and R1 are about 30 fF} 430 120 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 720 160 0 0 {name=Cw_cmpb C=2f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 720 130 0 0 {name=l25 lab=cmp_b}
C {lab_pin.sym} 720 190 0 0 {name=l26 lab=vss}
T {WIRE LOAD} 790 120 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1080 160 0 0 {name=Cw_outb C=3f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1080 130 0 0 {name=l27 lab=outb}
C {lab_pin.sym} 1080 190 0 0 {name=l28 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 320 0 0 {name=Cw_out C=2f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 0 290 0 0 {name=l29 lab=out}
C {lab_pin.sym} 0 350 0 0 {name=l30 lab=vss}
T {buffer to the pin, about 20 um} 70 280 0 0 0.15 0.15 {}
