v {xschem version=3.4.8RC file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -40 -140 40 140 {}
L 4 -60 -120 -40 -120 {}
B 5 -62.5 -122.5 -57.5 -117.5 {name=bn0 dir=in}
T {bn0} -36 -126 0 0 0.12 0.12 {}
L 4 -60 -100 -40 -100 {}
B 5 -62.5 -102.5 -57.5 -97.5 {name=bn1 dir=in}
T {bn1} -36 -106 0 0 0.12 0.12 {}
L 4 -60 -80 -40 -80 {}
B 5 -62.5 -82.5 -57.5 -77.5 {name=bn2 dir=in}
T {bn2} -36 -86 0 0 0.12 0.12 {}
L 4 -60 -60 -40 -60 {}
B 5 -62.5 -62.5 -57.5 -57.5 {name=bn3 dir=in}
T {bn3} -36 -66 0 0 0.12 0.12 {}
L 4 -60 -40 -40 -40 {}
B 5 -62.5 -42.5 -57.5 -37.5 {name=bn4 dir=in}
T {bn4} -36 -46 0 0 0.12 0.12 {}
L 4 -60 -20 -40 -20 {}
B 5 -62.5 -22.5 -57.5 -17.5 {name=bp0 dir=in}
T {bp0} -36 -26 0 0 0.12 0.12 {}
L 4 -60 0 -40 0 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=bp1 dir=in}
T {bp1} -36 -6 0 0 0.12 0.12 {}
L 4 -60 20 -40 20 {}
B 5 -62.5 17.5 -57.5 22.5 {name=bp2 dir=in}
T {bp2} -36 14 0 0 0.12 0.12 {}
L 4 -60 40 -40 40 {}
B 5 -62.5 37.5 -57.5 42.5 {name=bp3 dir=in}
T {bp3} -36 34 0 0 0.12 0.12 {}
L 4 -60 60 -40 60 {}
B 5 -62.5 57.5 -57.5 62.5 {name=bp4 dir=in}
T {bp4} -36 54 0 0 0.12 0.12 {}
L 4 -60 80 -40 80 {}
B 5 -62.5 77.5 -57.5 82.5 {name=pol dir=in}
T {pol} -36 74 0 0 0.12 0.12 {}
L 4 -60 100 -40 100 {}
B 5 -62.5 97.5 -57.5 102.5 {name=iq_p dir=in}
T {iq_p} -36 94 0 0 0.12 0.12 {}
L 4 -60 120 -40 120 {}
B 5 -62.5 117.5 -57.5 122.5 {name=iq_n dir=in}
T {iq_n} -36 114 0 0 0.12 0.12 {}
L 4 40 -120 60 -120 {}
B 5 57.5 -122.5 62.5 -117.5 {name=out dir=out}
T {out} 36 -126 0 1 0.12 0.12 {}
L 4 40 -100 60 -100 {}
B 5 57.5 -102.5 62.5 -97.5 {name=vdd dir=inout}
T {vdd} 36 -106 0 1 0.12 0.12 {}
L 4 40 -80 60 -80 {}
B 5 57.5 -82.5 62.5 -77.5 {name=vss dir=inout}
T {vss} 36 -86 0 1 0.12 0.12 {}
T {@symname} -30 -160 0 0 0.15 0.15 {}
T {@name} -30 144 0 0 0.15 0.15 {}
