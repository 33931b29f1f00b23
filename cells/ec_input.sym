v {xschem version=3.4.4 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -100 100 -100 {}
L 4 100 -100 100 100 {}
L 4 100 100 -100 100 {}
L 4 -100 100 -100 -100 {}
L 4 -20 -120 -20 -100 {}
L 4 20 -120 20 -100 {}
L 4 -20 100 -20 120 {}
L 4 20 100 20 120 {}
L 4 -120 -40 -100 -40 {}
L 4 -120 40 -100 40 {}
L 4 100 -40 120 -40 {}
L 4 100 40 120 40 {}
L 4 100 -80 120 -80 {}
L 4 100 80 120 80 {}
B 5 -22.5 -122.5 -17.5 -117.5 {name=vdd dir=inout}
B 5 -22.5 117.5 -17.5 122.5 {name=vss dir=inout}
B 5 -122.5 -42.5 -117.5 -37.5 {name=inp dir=inout}
B 5 -122.5 37.5 -117.5 42.5 {name=ref dir=inout}
B 5 17.5 117.5 22.5 122.5 {name=vbn dir=inout}
B 5 17.5 -122.5 22.5 -117.5 {name=vbp dir=inout}
B 5 117.5 -42.5 122.5 -37.5 {name=iop dir=inout}
B 5 117.5 37.5 122.5 42.5 {name=ion dir=inout}
B 5 117.5 -82.5 122.5 -77.5 {name=trim_p dir=inout}
B 5 117.5 77.5 122.5 82.5 {name=trim_n dir=inout}
T {vdd} -25 -95 0 0 0.2 0.2 {}
T {vbp} 15 -95 0 0 0.2 0.2 {}
T {vss} -25 80 0 0 0.2 0.2 {}
T {vbn} 15 80 0 0 0.2 0.2 {}
T {inp} -95 -50 0 0 0.2 0.2 {}
T {ref} -95 30 0 0 0.2 0.2 {}
T {iop} 65 -50 0 0 0.2 0.2 {}
T {ion} 65 30 0 0 0.2 0.2 {}
T {trim_p} 50 -90 0 0 0.2 0.2 {}
T {trim_n} 50 70 0 0 0.2 0.2 {}
T {@symname} -50 -10 0 0 0.25 0.25 {}
T {@name} 105 -130 0 0 0.2 0.2 {}
