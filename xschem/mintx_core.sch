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
C {ipin.sym} -400 -280 0 0 {name=p9 lab=iq_p}
C {ipin.sym} -400 -240 0 0 {name=p10 lab=iq_n}
C {opin.sym} -400 -200 0 0 {name=p11 lab=out}
C {iopin.sym} -400 -160 0 0 {name=p12 lab=vdd}
C {iopin.sym} -400 -120 0 0 {name=p13 lab=vss}
C {xschem/mintx_trigen.sym} 0 0 0 0 {name=xtrigen}
C {lab_pin.sym} -60 -70 0 0 {name=l1 lab=bn0}
C {lab_pin.sym} -60 -50 0 0 {name=l2 lab=bn1}
C {lab_pin.sym} -60 -30 0 0 {name=l3 lab=bn2}
C {lab_pin.sym} -60 -10 0 0 {name=l4 lab=bn3}
C {lab_pin.sym} -60 10 0 0 {name=l5 lab=bp1}
C {lab_pin.sym} -60 30 0 0 {name=l6 lab=bp2}
C {lab_pin.sym} -60 50 0 0 {name=l7 lab=bp3}
C {lab_pin.sym} -60 70 0 0 {name=l8 lab=bp4}
C {lab_pin.sym} 60 -70 0 1 {name=l9 lab=na}
C {lab_pin.sym} 60 -50 0 1 {name=l10 lab=nb}
C {lab_pin.sym} 60 -30 0 1 {name=l11 lab=nc}
C {lab_pin.sym} 60 -10 0 1 {name=l12 lab=nd}
C {lab_pin.sym} 60 10 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 60 30 0 1 {name=l14 lab=vss}
C {xschem/mintx_outstage.sym} 400 0 0 0 {name=xoutstage}
C {lab_pin.sym} 340 -60 0 0 {name=l15 lab=na}
C {lab_pin.sym} 340 -40 0 0 {name=l16 lab=nb}
C {lab_pin.sym} 340 -20 0 0 {name=l17 lab=nc}
C {lab_pin.sym} 340 0 0 0 {name=l18 lab=nd}
C {lab_pin.sym} 340 20 0 0 {name=l19 lab=iq_p}
C {lab_pin.sym} 340 40 0 0 {name=l20 lab=iq_n}
C {lab_pin.sym} 460 -60 0 1 {name=l21 lab=out}
C {lab_pin.sym} 460 -40 0 1 {name=l22 lab=ga}
C {lab_pin.sym} 460 -20 0 1 {name=l23 lab=gb}
C {lab_pin.sym} 460 0 0 1 {name=l24 lab=gc}
C {lab_pin.sym} 460 20 0 1 {name=l25 lab=gd}
C {lab_pin.sym} 460 40 0 1 {name=l26 lab=vdd}
C {lab_pin.sym} 460 60 0 1 {name=l27 lab=vss}
