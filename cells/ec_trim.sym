v {xschem version=3.4.4 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -200 100 -200 {}
L 4 100 -200 100 200 {}
L 4 100 200 -100 200 {}
L 4 -100 200 -100 -200 {}
L 4 -20 -220 -20 -200 {}
L 4 -20 200 -20 220 {}
L 4 20 200 20 220 {}
L 4 20 -220 20 -200 {}
L 4 -120 -160 -100 -160 {}
L 4 -120 -120 -100 -120 {}
L 4 -120 -80 -100 -80 {}
L 4 -120 -40 -100 -40 {}
L 4 -120 0 -100 0 {}
L 4 -120 40 -100 40 {}
L 4 -120 80 -100 80 {}
L 4 -120 120 -100 120 {}
L 4 -120 160 -100 160 {}
L 4 100 -40 120 -40 {}
L 4 100 40 120 40 {}
B 5 -22.5 -222.5 -17.5 -217.5 {name=vdd dir=inout}
B 5 -22.5 217.5 -17.5 222.5 {name=vss dir=inout}
B 5 17.5 217.5 22.5 222.5 {name=vbn dir=inout}
B 5 17.5 -222.5 22.5 -217.5 {name=vbp dir=inout}
B 5 -122.5 -162.5 -117.5 -157.5 {name=t8 dir=inout}
B 5 -122.5 -122.5 -117.5 -117.5 {name=t7 dir=inout}
B 5 -122.5 -82.5 -117.5 -77.5 {name=t6 dir=inout}
B 5 -122.5 -42.5 -117.5 -37.5 {name=t5 dir=inout}
B 5 -122.5 -2.5 -117.5 2.5 {name=t4 dir=inout}
B 5 -122.5 37.5 -117.5 42.5 {name=t3 dir=inout}
B 5 -122.5 77.5 -117.5 82.5 {name=t2 dir=inout}
B 5 -122.5 117.5 -117.5 122.5 {name=t1 dir=inout}
B 5 -122.5 157.5 -117.5 162.5 {name=t0 dir=inout}
B 5 117.5 -42.5 122.5 -37.5 {name=trim_p dir=inout}
B 5 117.5 37.5 122.5 42.5 {name=trim_n dir=inout}
T {vdd} -25 -195 0 0 0.2 0.2 {}
T {vbp} 15 -195 0 0 0.2 0.2 {}
T {vss} -25 180 0 0 0.2 0.2 {}
T {vbn} 15 180 0 0 0.2 0.2 {}
T {t8} -95 -170 0 0 0.2 0.2 {}
T {t7} -95 -130 0 0 0.2 0.2 {}
T {t6} -95 -90 0 0 0.2 0.2 {}
T {t5} -95 -50 0 0 0.2 0.2 {}
T {t4} -95 -10 0 0 0.2 0.2 {}
T {t3} -95 30 0 0 0.2 0.2 {}
T {t2} -95 70 0 0 0.2 0.2 {}
T {t1} -95 110 0 0 0.2 0.2 {}
T {t0} -95 150 0 0 0.2 0.2 {}
T {trim_p} 45 -50 0 0 0.2 0.2 {}
T {trim_n} 45 30 0 0 0.2 0.2 {}
T {@symname} -45 -10 0 0 0.25 0.25 {}
T {@name} 105 -230 0 0 0.2 0.2 {}
