v {xschem version=3.4.8RC file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 0 -20 0 {}
L 4 20 0 40 0 {}
L 4 0 -40 0 -20 {}
L 4 0 20 0 40 {}
B 4 -20 -20 20 20 {}
B 5 -42.5 -2.5 -37.5 2.5 {name=data dir=in}
B 5 37.5 -2.5 42.5 2.5 {name=e dir=out}
B 5 -2.5 -42.5 2.5 -37.5 {name=vdd dir=inout}
B 5 -2.5 37.5 2.5 42.5 {name=vss dir=inout}
T {@symname} -18 -12 0 0 0.15 0.15 {}
T {@name} 22 -22 0 0 0.15 0.15 {}
