v {xschem version=3.4.8RC file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -40 -50 40 50 {}
L 4 -60 -30 -40 -30 {}
B 5 -62.5 -32.5 -57.5 -27.5 {name=ga dir=in}
T {ga} -36 -36 0 0 0.12 0.12 {}
L 4 -60 -10 -40 -10 {}
B 5 -62.5 -12.5 -57.5 -7.5 {name=gb dir=in}
T {gb} -36 -16 0 0 0.12 0.12 {}
L 4 -60 10 -40 10 {}
B 5 -62.5 7.5 -57.5 12.5 {name=gc dir=in}
T {gc} -36 4 0 0 0.12 0.12 {}
L 4 -60 30 -40 30 {}
B 5 -62.5 27.5 -57.5 32.5 {name=gd dir=in}
T {gd} -36 24 0 0 0.12 0.12 {}
L 4 40 -30 60 -30 {}
B 5 57.5 -32.5 62.5 -27.5 {name=out dir=out}
T {out} 36 -36 0 1 0.12 0.12 {}
L 4 40 -10 60 -10 {}
B 5 57.5 -12.5 62.5 -7.5 {name=vdd dir=inout}
T {vdd} 36 -16 0 1 0.12 0.12 {}
L 4 40 10 60 10 {}
B 5 57.5 7.5 62.5 12.5 {name=vss dir=inout}
T {vss} 36 4 0 1 0.12 0.12 {}
T {@symname} -30 -70 0 0 0.15 0.15 {}
T {@name} -30 54 0 0 0.15 0.15 {}
