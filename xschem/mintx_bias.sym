v {xschem version=3.4.8RC file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -60 -60 60 100 {}
L 4 -80 -40 -60 -40 {}
T {ibias} -55 -46 0 0 0.15 0.15 {}
L 4 60 -40 80 -40 {}
T {iref_n} 55 -46 0 1 0.15 0.15 {}
L 4 60 -20 80 -20 {}
T {iref_p} 55 -26 0 1 0.15 0.15 {}
L 4 60 0 80 0 {}
T {iq_p0} 55 -6 0 1 0.15 0.15 {}
L 4 60 20 80 20 {}
T {iq_n0} 55 14 0 1 0.15 0.15 {}
L 4 60 40 80 40 {}
T {iq_p1} 55 34 0 1 0.15 0.15 {}
L 4 60 60 80 60 {}
T {iq_n1} 55 54 0 1 0.15 0.15 {}
L 4 -20 -80 -20 -60 {}
L 4 20 120 20 100 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=ibias dir=in}
B 5 77.5 -42.5 82.5 -37.5 {name=iref_n dir=out}
B 5 77.5 -22.5 82.5 -17.5 {name=iref_p dir=out}
B 5 77.5 -2.5 82.5 2.5 {name=iq_p0 dir=out}
B 5 77.5 17.5 82.5 22.5 {name=iq_n0 dir=out}
B 5 77.5 37.5 82.5 42.5 {name=iq_p1 dir=out}
B 5 77.5 57.5 82.5 62.5 {name=iq_n1 dir=out}
B 5 -22.5 -82.5 -17.5 -77.5 {name=vdd dir=inout}
B 5 17.5 117.5 22.5 122.5 {name=vss dir=inout}
T {@symname} -40 -10 0 0 0.2 0.2 {}
T {@name} 65 -80 0 0 0.2 0.2 {}
