v {xschem version=3.4.8RC file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -40 -40 40 40 {}
L 4 40 -20 60 -20 {}
B 5 57.5 -22.5 62.5 -17.5 {name=out dir=inout}
T {out} 36 -26 0 1 0.12 0.12 {}
L 4 40 0 60 0 {}
B 5 57.5 -2.5 62.5 2.5 {name=vdd dir=inout}
T {vdd} 36 -6 0 1 0.12 0.12 {}
L 4 40 20 60 20 {}
B 5 57.5 17.5 62.5 22.5 {name=vss dir=inout}
T {vss} 36 14 0 1 0.12 0.12 {}
T {@symname} -30 -60 0 0 0.15 0.15 {}
T {@name} -30 44 0 0 0.15 0.15 {}
