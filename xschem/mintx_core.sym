v {xschem version=3.4.8RC file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -40 -110 40 110 {}
L 4 -60 -90 -40 -90 {}
B 5 -62.5 -92.5 -57.5 -87.5 {name=bn0 dir=in}
T {bn0} -36 -96 0 0 0.12 0.12 {}
L 4 -60 -70 -40 -70 {}
B 5 -62.5 -72.5 -57.5 -67.5 {name=bn1 dir=in}
T {bn1} -36 -76 0 0 0.12 0.12 {}
L 4 -60 -50 -40 -50 {}
B 5 -62.5 -52.5 -57.5 -47.5 {name=bn2 dir=in}
T {bn2} -36 -56 0 0 0.12 0.12 {}
L 4 -60 -30 -40 -30 {}
B 5 -62.5 -32.5 -57.5 -27.5 {name=bn3 dir=in}
T {bn3} -36 -36 0 0 0.12 0.12 {}
L 4 -60 -10 -40 -10 {}
B 5 -62.5 -12.5 -57.5 -7.5 {name=bp1 dir=in}
T {bp1} -36 -16 0 0 0.12 0.12 {}
L 4 -60 10 -40 10 {}
B 5 -62.5 7.5 -57.5 12.5 {name=bp2 dir=in}
T {bp2} -36 4 0 0 0.12 0.12 {}
L 4 -60 30 -40 30 {}
B 5 -62.5 27.5 -57.5 32.5 {name=bp3 dir=in}
T {bp3} -36 24 0 0 0.12 0.12 {}
L 4 -60 50 -40 50 {}
B 5 -62.5 47.5 -57.5 52.5 {name=bp4 dir=in}
T {bp4} -36 44 0 0 0.12 0.12 {}
L 4 -60 70 -40 70 {}
B 5 -62.5 67.5 -57.5 72.5 {name=iq_p dir=in}
T {iq_p} -36 64 0 0 0.12 0.12 {}
L 4 -60 90 -40 90 {}
B 5 -62.5 87.5 -57.5 92.5 {name=iq_n dir=in}
T {iq_n} -36 84 0 0 0.12 0.12 {}
L 4 40 -90 60 -90 {}
B 5 57.5 -92.5 62.5 -87.5 {name=out dir=out}
T {out} 36 -96 0 1 0.12 0.12 {}
L 4 40 -70 60 -70 {}
B 5 57.5 -72.5 62.5 -67.5 {name=vdd dir=inout}
T {vdd} 36 -76 0 1 0.12 0.12 {}
L 4 40 -50 60 -50 {}
B 5 57.5 -52.5 62.5 -47.5 {name=vss dir=inout}
T {vss} 36 -56 0 1 0.12 0.12 {}
T {@symname} -30 -130 0 0 0.15 0.15 {}
T {@name} -30 114 0 0 0.15 0.15 {}
