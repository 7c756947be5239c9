v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -280 -200 0 0 {name=p1 lab=vdd}
C {iopin.sym} -280 200 0 0 {name=p2 lab=vss}
C {ipin.sym} -280 0 0 0 {name=p3 lab=data}
C {opin.sym} 380 0 0 0 {name=p4 lab=e}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -60 0 0 {name=M1 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {sized for jitter, 25 fF on the source} 40 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 60 0 0 {name=M2 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 -60 0 0 {name=l1 lab=data}
C {lab_pin.sym} -20 60 0 0 {name=l2 lab=data}
C {lab_pin.sym} 20 -90 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 -60 0 1 {name=l4 lab=vdd}
C {lab_pin.sym} 20 -30 0 1 {name=l5 lab=eb}
C {lab_pin.sym} 20 30 0 1 {name=l6 lab=eb}
C {lab_pin.sym} 20 60 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 20 90 0 1 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -60 0 0 {name=M3 l=0.13u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
T {4x, drives both s0 switch pairs} 240 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 60 0 0 {name=M4 l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 -60 0 0 {name=l9 lab=eb}
C {lab_pin.sym} 180 60 0 0 {name=l10 lab=eb}
C {lab_pin.sym} 220 -90 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 220 -60 0 1 {name=l12 lab=vdd}
C {lab_pin.sym} 220 -30 0 1 {name=l13 lab=e}
C {lab_pin.sym} 220 30 0 1 {name=l14 lab=e}
C {lab_pin.sym} 220 60 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 220 90 0 1 {name=l16 lab=vss}
C {capa.sym} 100 160 0 0 {name=C1 m=1 value=1f}
T {wire, 5 um} 120 150 0 0 0.2 0.2 {}
C {lab_pin.sym} 100 130 0 0 {name=l17 lab=eb}
C {lab_pin.sym} 100 190 0 0 {name=l18 lab=vss}
