v {xschem version=3.4.8RC file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -40 -80 40 80 {}
L 4 -60 -60 -40 -60 {}
B 5 -62.5 -62.5 -57.5 -57.5 {name=na dir=in}
T {na} -36 -66 0 0 0.12 0.12 {}
L 4 -60 -40 -40 -40 {}
B 5 -62.5 -42.5 -57.5 -37.5 {name=nb dir=in}
T {nb} -36 -46 0 0 0.12 0.12 {}
L 4 -60 -20 -40 -20 {}
B 5 -62.5 -22.5 -57.5 -17.5 {name=nc dir=in}
T {nc} -36 -26 0 0 0.12 0.12 {}
L 4 -60 0 -40 0 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=nd dir=in}
T {nd} -36 -6 0 0 0.12 0.12 {}
L 4 -60 20 -40 20 {}
B 5 -62.5 17.5 -57.5 22.5 {name=iq_p dir=in}
T {iq_p} -36 14 0 0 0.12 0.12 {}
L 4 -60 40 -40 40 {}
B 5 -62.5 37.5 -57.5 42.5 {name=iq_n dir=in}
T {iq_n} -36 34 0 0 0.12 0.12 {}
L 4 40 -60 60 -60 {}
B 5 57.5 -62.5 62.5 -57.5 {name=out dir=out}
T {out} 36 -66 0 1 0.12 0.12 {}
L 4 40 -40 60 -40 {}
B 5 57.5 -42.5 62.5 -37.5 {name=ga dir=inout}
T {ga} 36 -46 0 1 0.12 0.12 {}
L 4 40 -20 60 -20 {}
B 5 57.5 -22.5 62.5 -17.5 {name=gb dir=inout}
T {gb} 36 -26 0 1 0.12 0.12 {}
L 4 40 0 60 0 {}
B 5 57.5 -2.5 62.5 2.5 {name=gc dir=inout}
T {gc} 36 -6 0 1 0.12 0.12 {}
L 4 40 20 60 20 {}
B 5 57.5 17.5 62.5 22.5 {name=gd dir=inout}
T {gd} 36 14 0 1 0.12 0.12 {}
L 4 40 40 60 40 {}
B 5 57.5 37.5 62.5 42.5 {name=vdd dir=inout}
T {vdd} 36 34 0 1 0.12 0.12 {}
L 4 40 60 60 60 {}
B 5 57.5 57.5 62.5 62.5 {name=vss dir=inout}
T {vss} 36 54 0 1 0.12 0.12 {}
T {@symname} -30 -100 0 0 0.15 0.15 {}
T {@name} -30 84 0 0 0.15 0.15 {}
