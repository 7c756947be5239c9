v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -360 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -320 0 0 {name=p3 lab=data}
C {ipin.sym} -400 -280 0 0 {name=p4 lab=pol}
C {opin.sym} -400 -240 0 0 {name=p5 lab=e_n}
C {opin.sym} -400 -200 0 0 {name=p6 lab=e_p}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -60 0 0 {name=M1 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {sized for jitter, 25 fF on the source} 30 -130 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -90 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -60 0 0 {name=l2 lab=data}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=eb}
C {lab_pin.sym} 20 -60 0 1 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 60 0 0 {name=M2 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l5 lab=eb}
C {lab_pin.sym} -20 60 0 0 {name=l6 lab=data}
C {lab_pin.sym} 20 90 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 20 60 0 1 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 -60 0 0 {name=M3 l=0.13u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
T {drives one line through its gate} 270 -130 0 0 0.2 0.2 {}
C {lab_pin.sym} 260 -90 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 220 -60 0 0 {name=l10 lab=eb}
C {lab_pin.sym} 260 -30 0 1 {name=l11 lab=e}
C {lab_pin.sym} 260 -60 0 1 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 60 0 0 {name=M4 l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 30 0 1 {name=l13 lab=e}
C {lab_pin.sym} 220 60 0 0 {name=l14 lab=eb}
C {lab_pin.sym} 260 90 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 260 60 0 1 {name=l16 lab=vss}
C {capa.sym} 480 0 0 0 {name=C1 m=1 value=1f}
T {wire, 5 um} 510 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 480 -30 0 0 {name=l17 lab=eb}
C {lab_pin.sym} 480 30 0 0 {name=l18 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=MLn l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {pol latch, open while e is low} 30 230 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 270 0 1 {name=l19 lab=pol}
C {lab_pin.sym} -20 300 0 0 {name=l20 lab=eb}
C {lab_pin.sym} 20 330 0 1 {name=l21 lab=pol_s}
C {lab_pin.sym} 20 300 0 1 {name=l22 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 300 0 0 {name=MLp l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 260 270 0 1 {name=l23 lab=pol}
C {lab_pin.sym} 220 300 0 0 {name=l24 lab=e}
C {lab_pin.sym} 260 330 0 1 {name=l25 lab=pol_s}
C {lab_pin.sym} 260 300 0 1 {name=l26 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 240 0 0 {name=MSp l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {also the pass gate's NMOS gate} 510 170 0 0 0.2 0.2 {}
C {lab_pin.sym} 500 210 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 460 240 0 0 {name=l28 lab=pol_s}
C {lab_pin.sym} 500 270 0 1 {name=l29 lab=pol_b}
C {lab_pin.sym} 500 240 0 1 {name=l30 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 360 0 0 {name=MSn l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 330 0 1 {name=l31 lab=pol_b}
C {lab_pin.sym} 460 360 0 0 {name=l32 lab=pol_s}
C {lab_pin.sym} 500 390 0 1 {name=l33 lab=vss}
C {lab_pin.sym} 500 360 0 1 {name=l34 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 180 0 0 {name=MKp1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {holds pol_s while e is high} 750 110 0 0 0.2 0.2 {}
C {lab_pin.sym} 740 150 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 700 180 0 0 {name=l36 lab=pol_b}
C {lab_pin.sym} 740 210 0 1 {name=l37 lab=kp}
C {lab_pin.sym} 740 180 0 1 {name=l38 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 300 0 0 {name=MKp2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 270 0 1 {name=l39 lab=kp}
C {lab_pin.sym} 700 300 0 0 {name=l40 lab=eb}
C {lab_pin.sym} 740 330 0 1 {name=l41 lab=pol_s}
C {lab_pin.sym} 740 300 0 1 {name=l42 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 300 0 0 {name=MKn2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 270 0 1 {name=l43 lab=pol_s}
C {lab_pin.sym} 940 300 0 0 {name=l44 lab=e}
C {lab_pin.sym} 980 330 0 1 {name=l45 lab=kn}
C {lab_pin.sym} 980 300 0 1 {name=l46 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 420 0 0 {name=MKn1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 390 0 1 {name=l47 lab=kn}
C {lab_pin.sym} 940 420 0 0 {name=l48 lab=pol_b}
C {lab_pin.sym} 980 450 0 1 {name=l49 lab=vss}
C {lab_pin.sym} 980 420 0 1 {name=l50 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 240 0 0 {name=MBp l=0.13u w=12u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
T {50 um of gate on pol_h} 1230 170 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 210 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 1180 240 0 0 {name=l52 lab=pol_b}
C {lab_pin.sym} 1220 270 0 1 {name=l53 lab=pol_h}
C {lab_pin.sym} 1220 240 0 1 {name=l54 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 360 0 0 {name=MBn l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 330 0 1 {name=l55 lab=pol_h}
C {lab_pin.sym} 1180 360 0 0 {name=l56 lab=pol_b}
C {lab_pin.sym} 1220 390 0 1 {name=l57 lab=vss}
C {lab_pin.sym} 1220 360 0 1 {name=l58 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MTn l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {tracks the NAND over corners} 30 530 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 570 0 1 {name=l59 lab=e_n}
C {lab_pin.sym} -20 600 0 0 {name=l60 lab=pol_b}
C {lab_pin.sym} 20 630 0 1 {name=l61 lab=e}
C {lab_pin.sym} 20 600 0 1 {name=l62 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 600 0 0 {name=MTp l=0.13u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 260 570 0 1 {name=l63 lab=e_n}
C {lab_pin.sym} 220 600 0 0 {name=l64 lab=pol_h}
C {lab_pin.sym} 260 630 0 1 {name=l65 lab=e}
C {lab_pin.sym} 260 600 0 1 {name=l66 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 660 0 0 {name=MHn l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {holds line N low while pol is high} 510 590 0 0 0.2 0.2 {}
C {lab_pin.sym} 500 630 0 1 {name=l67 lab=e_n}
C {lab_pin.sym} 460 660 0 0 {name=l68 lab=pol_h}
C {lab_pin.sym} 500 690 0 1 {name=l69 lab=vss}
C {lab_pin.sym} 500 660 0 1 {name=l70 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 540 0 0 {name=MNp1 l=0.13u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {16 um each, matched to the pass gate} 750 470 0 0 0.2 0.2 {}
C {lab_pin.sym} 740 510 0 1 {name=l71 lab=vdd}
C {lab_pin.sym} 700 540 0 0 {name=l72 lab=e}
C {lab_pin.sym} 740 570 0 1 {name=l73 lab=e_p}
C {lab_pin.sym} 740 540 0 1 {name=l74 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 540 0 0 {name=MNp2 l=0.13u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 510 0 1 {name=l75 lab=vdd}
C {lab_pin.sym} 940 540 0 0 {name=l76 lab=pol_h}
C {lab_pin.sym} 980 570 0 1 {name=l77 lab=e_p}
C {lab_pin.sym} 980 540 0 1 {name=l78 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 660 0 0 {name=MNn1 l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {e next to the output, it switches last} 750 590 0 0 0.2 0.2 {}
C {lab_pin.sym} 740 630 0 1 {name=l79 lab=e_p}
C {lab_pin.sym} 700 660 0 0 {name=l80 lab=e}
C {lab_pin.sym} 740 690 0 1 {name=l81 lab=nx}
C {lab_pin.sym} 740 660 0 1 {name=l82 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 780 0 0 {name=MNn2 l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 750 0 1 {name=l83 lab=nx}
C {lab_pin.sym} 700 780 0 0 {name=l84 lab=pol_h}
C {lab_pin.sym} 740 810 0 1 {name=l85 lab=vss}
C {lab_pin.sym} 740 780 0 1 {name=l86 lab=vss}
