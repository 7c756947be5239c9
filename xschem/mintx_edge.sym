v {xschem version=3.4.8RC file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -20 -40 -20 {}
L 4 -60 20 -40 20 {}
L 4 40 -20 60 -20 {}
L 4 40 20 60 20 {}
L 4 0 -60 0 -40 {}
L 4 0 40 0 60 {}
B 4 -40 -40 40 40 {}
B 5 -62.5 -22.5 -57.5 -17.5 {name=data dir=in}
B 5 -62.5 17.5 -57.5 22.5 {name=pol dir=in}
B 5 57.5 -22.5 62.5 -17.5 {name=e_n dir=out}
B 5 57.5 17.5 62.5 22.5 {name=e_p dir=out}
B 5 -2.5 -62.5 2.5 -57.5 {name=vdd dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=vss dir=inout}
T {data} -36 -26 0 0 0.15 0.15 {}
T {pol} -36 14 0 0 0.15 0.15 {}
T {e_n} 36 -26 0 1 0.15 0.15 {}
T {e_p} 36 14 0 1 0.15 0.15 {}
T {@symname} -30 -8 0 0 0.15 0.15 {}
T {@name} 42 -52 0 0 0.15 0.15 {}
