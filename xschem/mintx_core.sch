v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -600 0 0 {name=p1 lab=bn0}
C {ipin.sym} -400 -560 0 0 {name=p2 lab=bn1}
C {ipin.sym} -400 -520 0 0 {name=p3 lab=bn2}
C {ipin.sym} -400 -480 0 0 {name=p4 lab=bn3}
C {ipin.sym} -400 -440 0 0 {name=p5 lab=bp1}
C {ipin.sym} -400 -400 0 0 {name=p6 lab=bp2}
C {ipin.sym} -400 -360 0 0 {name=p7 lab=bp3}
C {ipin.sym} -400 -320 0 0 {name=p8 lab=bp4}
C {opin.sym} -400 -280 0 0 {name=p9 lab=out}
C {iopin.sym} -400 -240 0 0 {name=p10 lab=vdd}
C {iopin.sym} -400 -200 0 0 {name=p11 lab=vss}
C {xschem/mintx_trigen.sym} 0 0 0 0 {name=xtrigen}
C {lab_pin.sym} -60 -70 0 0 {name=l1 lab=bn0}
C {lab_pin.sym} -60 -50 0 0 {name=l2 lab=bn1}
C {lab_pin.sym} -60 -30 0 0 {name=l3 lab=bn2}
C {lab_pin.sym} -60 -10 0 0 {name=l4 lab=bn3}
C {lab_pin.sym} -60 10 0 0 {name=l5 lab=bp1}
C {lab_pin.sym} -60 30 0 0 {name=l6 lab=bp2}
C {lab_pin.sym} -60 50 0 0 {name=l7 lab=bp3}
C {lab_pin.sym} -60 70 0 0 {name=l8 lab=bp4}
C {lab_pin.sym} 60 -70 0 1 {name=l9 lab=ga}
C {lab_pin.sym} 60 -50 0 1 {name=l10 lab=gb}
C {lab_pin.sym} 60 -30 0 1 {name=l11 lab=gc}
C {lab_pin.sym} 60 -10 0 1 {name=l12 lab=gd}
C {lab_pin.sym} 60 10 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 60 30 0 1 {name=l14 lab=vss}
C {xschem/mintx_outstage.sym} 400 0 0 0 {name=xoutstage}
C {lab_pin.sym} 340 -30 0 0 {name=l15 lab=ga}
C {lab_pin.sym} 340 -10 0 0 {name=l16 lab=gb}
C {lab_pin.sym} 340 10 0 0 {name=l17 lab=gc}
C {lab_pin.sym} 340 30 0 0 {name=l18 lab=gd}
C {lab_pin.sym} 460 -30 0 1 {name=l19 lab=out}
C {lab_pin.sym} 460 -10 0 1 {name=l20 lab=vdd}
C {lab_pin.sym} 460 10 0 1 {name=l21 lab=vss}
C {capa.sym} 200 300 0 0 {name=C1 m=1 value=3f}
T {wire, 20 um} 220 290 0 0 0.2 0.2 {}
C {lab_pin.sym} 200 270 0 0 {name=l22 lab=ga}
C {lab_pin.sym} 200 330 0 0 {name=l23 lab=vss}
C {capa.sym} 260 300 0 0 {name=C2 m=1 value=3f}
T {wire, 20 um} 280 290 0 0 0.2 0.2 {}
C {lab_pin.sym} 260 270 0 0 {name=l24 lab=gb}
C {lab_pin.sym} 260 330 0 0 {name=l25 lab=vss}
C {capa.sym} 320 300 0 0 {name=C3 m=1 value=3f}
T {wire, 20 um} 340 290 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 270 0 0 {name=l26 lab=gc}
C {lab_pin.sym} 320 330 0 0 {name=l27 lab=vss}
C {capa.sym} 380 300 0 0 {name=C4 m=1 value=3f}
T {wire, 20 um} 400 290 0 0 0.2 0.2 {}
C {lab_pin.sym} 380 270 0 0 {name=l28 lab=gd}
C {lab_pin.sym} 380 330 0 0 {name=l29 lab=vss}
C {capa.sym} 600 300 0 0 {name=C5 m=1 value=6f}
T {wire, 40 um to the pad} 620 290 0 0 0.2 0.2 {}
C {lab_pin.sym} 600 270 0 0 {name=l30 lab=out}
C {lab_pin.sym} 600 330 0 0 {name=l31 lab=vss}
