v {xschem version=3.4.4 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -80 80 -80 {}
L 4 80 -80 80 80 {}
L 4 80 80 -80 80 {}
L 4 -80 80 -80 -80 {}
L 4 0 -100 0 -80 {}
L 4 0 80 0 100 {}
L 4 -100 0 -80 0 {}
L 4 80 -20 100 -20 {}
L 4 80 20 100 20 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=vdd dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=vss dir=inout}
B 5 -102.5 -2.5 -97.5 2.5 {name=ibias dir=inout}
B 5 97.5 17.5 102.5 22.5 {name=vbn dir=inout}
B 5 97.5 -22.5 102.5 -17.5 {name=vbp dir=inout}
T {vdd} -10 -75 0 0 0.2 0.2 {}
T {vss} -10 60 0 0 0.2 0.2 {}
T {ibias} -75 -10 0 0 0.2 0.2 {}
T {vbp} 50 -30 0 0 0.2 0.2 {}
T {vbn} 50 10 0 0 0.2 0.2 {}
T {@symname} -45 30 0 0 0.25 0.25 {}
T {@name} 85 -95 0 0 0.2 0.2 {}
