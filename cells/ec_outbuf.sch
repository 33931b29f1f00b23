v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {INPUT INVERTER} 220 160 0 0 0.3 0.3 {}
T {OUTPUT DRIVER} 520 160 0 0 0.3 0.3 {}
T {LOOP DRIVER} 820 160 0 0 0.3 0.3 {}
T {WIRE LOADS} 220 640 0 0 0.3 0.3 {}
T {NOTES
The input inverter's PMOS is six times its NMOS, which raises its trip point toward the comparator's
resting level and trims the rising delay against the falling one.
Mout_n at 1.5 um: at 1 um the falling edge into 50 fF came about 0.1 ns late at the slow corner,
which added to the delay spread.
outb drives the loop gate and R1 of the test loop, about 30 fF.
The wire loads stand for the planned routes while the cell is undrawn.} 100 860 0 0 0.2 0.2 {}
C {iopin.sym} 100 100 0 1 {name=p1 lab=vdd}
C {iopin.sym} 100 620 0 1 {name=p2 lab=vss}
C {iopin.sym} 100 380 0 1 {name=p3 lab=cmp}
C {iopin.sym} 760 560 0 0 {name=p4 lab=out}
C {iopin.sym} 1100 380 0 0 {name=p5 lab=outb}
N 100 380 280 380 {lab=cmp}
N 280 300 280 380 {lab=cmp}
N 280 380 280 460 {lab=cmp}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 300 0 0 {name=Min_p w=3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 270 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 320 300 0 0 {name=l2 lab=vdd}
T {3/0.13} 330 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 460 0 0 {name=Min_n w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 490 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 320 460 0 0 {name=l4 lab=vss}
T {0.5/0.13, light on cmp} 330 470 0 0 0.2 0.2 {}
N 320 330 320 380 {lab=cmp_b}
N 320 380 320 430 {lab=cmp_b}
N 320 380 580 380 {lab=cmp_b}
C {lab_pin.sym} 450 380 0 0 {name=l5 lab=cmp_b}
N 580 300 580 380 {lab=cmp_b}
N 580 380 580 460 {lab=cmp_b}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 300 0 0 {name=Mout_p w=3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 270 0 0 {name=l6 lab=vdd}
C {lab_pin.sym} 620 300 0 0 {name=l7 lab=vdd}
T {3/0.13, 50 fF edge near 0.25 ns} 630 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 460 0 0 {name=Mout_n w=1.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 490 0 0 {name=l8 lab=vss}
C {lab_pin.sym} 620 460 0 0 {name=l9 lab=vss}
T {1.5/0.13} 630 470 0 0 0.2 0.2 {}
N 620 330 620 380 {lab=out}
N 620 380 620 430 {lab=out}
N 620 380 760 380 {lab=out}
N 760 380 880 380 {lab=out}
N 760 380 760 560 {lab=out}
N 880 300 880 380 {lab=out}
N 880 380 880 460 {lab=out}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 300 0 0 {name=Moutb_p w=4u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 270 0 0 {name=l10 lab=vdd}
C {lab_pin.sym} 920 300 0 0 {name=l11 lab=vdd}
T {4/0.13} 930 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 460 0 0 {name=Moutb_n w=1.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 490 0 0 {name=l12 lab=vss}
C {lab_pin.sym} 920 460 0 0 {name=l13 lab=vss}
T {1.5/0.13} 930 470 0 0 0.2 0.2 {}
N 920 330 920 380 {lab=outb}
N 920 380 920 430 {lab=outb}
N 920 380 1100 380 {lab=outb}
C {sg13g2_pr/cap_cpara.sym} 300 740 0 0 {name=Cw_cmpb C=2f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 300 710 0 0 {name=l14 lab=cmp_b}
C {lab_pin.sym} 300 770 0 0 {name=l15 lab=vss}
T {wire 2f} 310 750 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 500 740 0 0 {name=Cw_out C=2f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 500 710 0 0 {name=l16 lab=out}
C {lab_pin.sym} 500 770 0 0 {name=l17 lab=vss}
T {to the pin, about 20 um} 510 750 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 700 740 0 0 {name=Cw_outb C=3f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 700 710 0 0 {name=l18 lab=outb}
C {lab_pin.sym} 700 770 0 0 {name=l19 lab=vss}
T {wire 3f} 710 750 0 0 0.2 0.2 {}
