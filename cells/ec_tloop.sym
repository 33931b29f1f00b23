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
L 4 -100 -40 -80 -40 {}
L 4 -100 40 -80 40 {}
L 4 80 -40 100 -40 {}
L 4 80 40 100 40 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=vdd dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=vss dir=inout}
B 5 -102.5 -42.5 -97.5 -37.5 {name=test_en dir=inout}
B 5 97.5 -42.5 102.5 -37.5 {name=inp dir=inout}
B 5 97.5 37.5 102.5 42.5 {name=ref dir=inout}
B 5 -102.5 37.5 -97.5 42.5 {name=outb dir=inout}
T {vdd} -10 -75 0 0 0.2 0.2 {}
T {vss} -10 60 0 0 0.2 0.2 {}
T {test_en} -75 -50 0 0 0.2 0.2 {}
T {outb} -75 30 0 0 0.2 0.2 {}
T {inp} 50 -50 0 0 0.2 0.2 {}
T {ref} 50 30 0 0 0.2 0.2 {}
T {@symname} -45 0 0 0 0.25 0.25 {}
T {@name} 85 -95 0 0 0.2 0.2 {}
