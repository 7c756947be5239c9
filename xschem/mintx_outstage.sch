v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -600 0 0 {name=p1 lab=ga}
C {ipin.sym} -400 -560 0 0 {name=p2 lab=gb}
C {ipin.sym} -400 -520 0 0 {name=p3 lab=gc}
C {ipin.sym} -400 -480 0 0 {name=p4 lab=gd}
C {opin.sym} -400 -440 0 0 {name=p5 lab=out}
C {iopin.sym} -400 -400 0 0 {name=p6 lab=vdd}
C {iopin.sym} -400 -360 0 0 {name=p7 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=MPA l=0.13u w=16.5u ng=11 m=1 model=sg13_lv_pmos spiceprefix=X}
T {11 units, outer lobe} 40 -250 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 -200 0 0 {name=l1 lab=ga}
C {lab_pin.sym} 20 -230 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} 20 -170 0 1 {name=l3 lab=out}
C {lab_pin.sym} 20 -200 0 1 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -200 0 0 {name=MPC l=0.13u w=30u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
T {20 units, inner lobe} 340 -250 0 0 0.2 0.2 {}
C {lab_pin.sym} 280 -200 0 0 {name=l5 lab=gc}
C {lab_pin.sym} 320 -230 0 1 {name=l6 lab=vdd}
C {lab_pin.sym} 320 -170 0 1 {name=l7 lab=out}
C {lab_pin.sym} 320 -200 0 1 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MNB l=0.13u w=10u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
T {20 units, charge matched to MPC} 40 150 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 200 0 0 {name=l9 lab=gb}
C {lab_pin.sym} 20 170 0 1 {name=l10 lab=out}
C {lab_pin.sym} 20 230 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 20 200 0 1 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 200 0 0 {name=MND l=0.13u w=5.5u ng=11 m=1 model=sg13_lv_nmos spiceprefix=X}
T {11 units} 340 150 0 0 0.2 0.2 {}
C {lab_pin.sym} 280 200 0 0 {name=l13 lab=gd}
C {lab_pin.sym} 320 170 0 1 {name=l14 lab=out}
C {lab_pin.sym} 320 230 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 320 200 0 1 {name=l16 lab=vss}
