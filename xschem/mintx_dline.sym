v {xschem version=3.4.8RC file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -60 -120 60 120 {}
L 4 -80 -100 -60 -100 {}
T {in} -55 -106 0 0 0.15 0.15 {}
L 4 -80 -80 -60 -80 {}
T {iref} -55 -86 0 0 0.15 0.15 {}
L 4 -80 -60 -60 -60 {}
T {trim2} -55 -66 0 0 0.15 0.15 {}
L 4 -80 -40 -60 -40 {}
T {trim1} -55 -46 0 0 0.15 0.15 {}
L 4 -80 -20 -60 -20 {}
T {trim0} -55 -26 0 0 0.15 0.15 {}
L 4 60 -100 80 -100 {}
T {b0} 55 -106 0 1 0.15 0.15 {}
L 4 60 -80 80 -80 {}
T {b1} 55 -86 0 1 0.15 0.15 {}
L 4 60 -60 80 -60 {}
T {b2} 55 -66 0 1 0.15 0.15 {}
L 4 60 -40 80 -40 {}
T {b3} 55 -46 0 1 0.15 0.15 {}
L 4 60 -20 80 -20 {}
T {b4} 55 -26 0 1 0.15 0.15 {}
L 4 -20 -140 -20 -120 {}
L 4 20 140 20 120 {}
B 5 -82.5 -102.5 -77.5 -97.5 {name=in dir=in}
B 5 -82.5 -82.5 -77.5 -77.5 {name=iref dir=in}
B 5 -82.5 -62.5 -77.5 -57.5 {name=trim2 dir=in}
B 5 -82.5 -42.5 -77.5 -37.5 {name=trim1 dir=in}
B 5 -82.5 -22.5 -77.5 -17.5 {name=trim0 dir=in}
B 5 77.5 -102.5 82.5 -97.5 {name=b0 dir=out}
B 5 77.5 -82.5 82.5 -77.5 {name=b1 dir=out}
B 5 77.5 -62.5 82.5 -57.5 {name=b2 dir=out}
B 5 77.5 -42.5 82.5 -37.5 {name=b3 dir=out}
B 5 77.5 -22.5 82.5 -17.5 {name=b4 dir=out}
B 5 -22.5 -142.5 -17.5 -137.5 {name=vdd dir=inout}
B 5 17.5 137.5 22.5 142.5 {name=vss dir=inout}
T {@symname} -40 -10 0 0 0.2 0.2 {}
T {@name} 65 -140 0 0 0.2 0.2 {}
