v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -700 0 0 {name=p1 lab=bn0}
C {ipin.sym} -400 -660 0 0 {name=p2 lab=bn1}
C {ipin.sym} -400 -620 0 0 {name=p3 lab=bn2}
C {ipin.sym} -400 -580 0 0 {name=p4 lab=bn3}
C {ipin.sym} -400 -540 0 0 {name=p5 lab=bn4}
C {ipin.sym} -400 -500 0 0 {name=p6 lab=bp0}
C {ipin.sym} -400 -460 0 0 {name=p7 lab=bp1}
C {ipin.sym} -400 -420 0 0 {name=p8 lab=bp2}
C {ipin.sym} -400 -380 0 0 {name=p9 lab=bp3}
C {ipin.sym} -400 -340 0 0 {name=p10 lab=bp4}
C {ipin.sym} -400 -300 0 0 {name=p11 lab=pol}
C {ipin.sym} -400 -260 0 0 {name=p12 lab=iq_p}
C {ipin.sym} -400 -220 0 0 {name=p13 lab=iq_n}
C {opin.sym} -400 -180 0 0 {name=p14 lab=out}
C {iopin.sym} -400 -140 0 0 {name=p15 lab=vdd}
C {iopin.sym} -400 -100 0 0 {name=p16 lab=vss}
C {xschem/mintx_trigen.sym} 0 0 0 0 {name=xtrigen}
C {lab_pin.sym} -60 -100 0 0 {name=lt0 lab=bn0}
C {lab_pin.sym} -60 -80 0 0 {name=lt1 lab=bn1}
C {lab_pin.sym} -60 -60 0 0 {name=lt2 lab=bn2}
C {lab_pin.sym} -60 -40 0 0 {name=lt3 lab=bn3}
C {lab_pin.sym} -60 -20 0 0 {name=lt4 lab=bn4}
C {lab_pin.sym} -60 0 0 0 {name=lt5 lab=bp0}
C {lab_pin.sym} -60 20 0 0 {name=lt6 lab=bp1}
C {lab_pin.sym} -60 40 0 0 {name=lt7 lab=bp2}
C {lab_pin.sym} -60 60 0 0 {name=lt8 lab=bp3}
C {lab_pin.sym} -60 80 0 0 {name=lt9 lab=bp4}
C {lab_pin.sym} -60 100 0 0 {name=lt10 lab=pol}
C {lab_pin.sym} 60 -100 0 1 {name=lo0 lab=na}
C {lab_pin.sym} 60 -80 0 1 {name=lo1 lab=nb}
C {lab_pin.sym} 60 -60 0 1 {name=lo2 lab=nc}
C {lab_pin.sym} 60 -40 0 1 {name=lo3 lab=nd}
C {lab_pin.sym} 60 -20 0 1 {name=lo4 lab=vdd}
C {lab_pin.sym} 60 0 0 1 {name=lo5 lab=vss}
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
