v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -600 0 0 {name=p1 lab=na}
C {ipin.sym} -400 -560 0 0 {name=p2 lab=nb}
C {ipin.sym} -400 -520 0 0 {name=p3 lab=nc}
C {ipin.sym} -400 -480 0 0 {name=p4 lab=nd}
C {ipin.sym} -400 -440 0 0 {name=p5 lab=iq_p}
C {ipin.sym} -400 -400 0 0 {name=p6 lab=iq_n}
C {opin.sym} -400 -360 0 0 {name=p7 lab=out}
C {iopin.sym} -400 -320 0 0 {name=p8 lab=ga}
C {iopin.sym} -400 -280 0 0 {name=p9 lab=gb}
C {iopin.sym} -400 -240 0 0 {name=p10 lab=gc}
C {iopin.sym} -400 -200 0 0 {name=p11 lab=gd}
C {iopin.sym} -400 -160 0 0 {name=p12 lab=vdd}
C {iopin.sym} -400 -120 0 0 {name=p13 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 100 0 0 {name=MA l=0.13u w=11.25u ng=9 m=1 model=sg13_lv_pmos spiceprefix=X}
T {9 units, outer push lobe} 40 30 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 100 0 0 {name=l1 lab=ga}
C {lab_pin.sym} 20 70 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} 20 130 0 1 {name=l3 lab=out}
C {lab_pin.sym} 20 100 0 1 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 100 0 0 {name=MArep l=0.13u w=1.25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {one finger of MA, drawn among its fingers} 340 30 0 0 0.2 0.2 {}
C {lab_pin.sym} 280 100 0 0 {name=l5 lab=ra}
C {lab_pin.sym} 320 70 0 1 {name=l6 lab=vdd}
C {lab_pin.sym} 320 130 0 1 {name=l7 lab=ra}
C {lab_pin.sym} 320 100 0 1 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 100 0 0 {name=MAiso l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {long channel, keeps the replica from clamping the tip} 640 30 0 0 0.2 0.2 {}
C {lab_pin.sym} 580 100 0 0 {name=l9 lab=vss}
C {lab_pin.sym} 620 70 0 1 {name=l10 lab=ra}
C {lab_pin.sym} 620 130 0 1 {name=l11 lab=ga}
C {lab_pin.sym} 620 100 0 1 {name=l12 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 900 100 0 0 {name=CA model=cap_cmim w=7.75e-6 l=7.75e-6 m=1 spiceprefix=X}
T {about four times the gate} 940 30 0 0 0.2 0.2 {}
C {lab_pin.sym} 900 70 0 0 {name=l13 lab=ga}
C {lab_pin.sym} 900 130 0 0 {name=l14 lab=na}
C {sg13g2_pr/cap_cmim.sym} 1200 100 0 0 {name=CArep model=cap_cmim w=6e-6 l=6e-6 m=1 spiceprefix=X}
T {holds the replica through a pulse} 1240 30 0 0 0.2 0.2 {}
C {lab_pin.sym} 1200 70 0 0 {name=l15 lab=ra}
C {lab_pin.sym} 1200 130 0 0 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=MC l=0.13u w=25u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
T {20 units, inner push lobe} 40 330 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 400 0 0 {name=l17 lab=gc}
C {lab_pin.sym} 20 370 0 1 {name=l18 lab=vdd}
C {lab_pin.sym} 20 430 0 1 {name=l19 lab=out}
C {lab_pin.sym} 20 400 0 1 {name=l20 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 400 0 0 {name=MCrep l=0.13u w=1.25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {one finger of MC, drawn among its fingers} 340 330 0 0 0.2 0.2 {}
C {lab_pin.sym} 280 400 0 0 {name=l21 lab=rc}
C {lab_pin.sym} 320 370 0 1 {name=l22 lab=vdd}
C {lab_pin.sym} 320 430 0 1 {name=l23 lab=rc}
C {lab_pin.sym} 320 400 0 1 {name=l24 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 400 0 0 {name=MCiso l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {long channel, keeps the replica from clamping the tip} 640 330 0 0 0.2 0.2 {}
C {lab_pin.sym} 580 400 0 0 {name=l25 lab=vss}
C {lab_pin.sym} 620 370 0 1 {name=l26 lab=rc}
C {lab_pin.sym} 620 430 0 1 {name=l27 lab=gc}
C {lab_pin.sym} 620 400 0 1 {name=l28 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 900 400 0 0 {name=CC model=cap_cmim w=11.55e-6 l=11.55e-6 m=1 spiceprefix=X}
T {about four times the gate} 940 330 0 0 0.2 0.2 {}
C {lab_pin.sym} 900 370 0 0 {name=l29 lab=gc}
C {lab_pin.sym} 900 430 0 0 {name=l30 lab=nc}
C {sg13g2_pr/cap_cmim.sym} 1200 400 0 0 {name=CCrep model=cap_cmim w=6e-6 l=6e-6 m=1 spiceprefix=X}
T {holds the replica through a pulse} 1240 330 0 0 0.2 0.2 {}
C {lab_pin.sym} 1200 370 0 0 {name=l31 lab=rc}
C {lab_pin.sym} 1200 430 0 0 {name=l32 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 700 0 0 {name=MB l=0.13u w=10.2u ng=17 m=1 model=sg13_lv_nmos spiceprefix=X}
T {17 units, inner pull lobe} 40 630 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 700 0 0 {name=l33 lab=gb}
C {lab_pin.sym} 20 670 0 1 {name=l34 lab=out}
C {lab_pin.sym} 20 730 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 20 700 0 1 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 700 0 0 {name=MBrep l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {one finger of MB, drawn among its fingers} 340 630 0 0 0.2 0.2 {}
C {lab_pin.sym} 280 700 0 0 {name=l37 lab=rb}
C {lab_pin.sym} 320 670 0 1 {name=l38 lab=rb}
C {lab_pin.sym} 320 730 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 320 700 0 1 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 700 0 0 {name=MBiso l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {long channel, keeps the replica from clamping the tip} 640 630 0 0 0.2 0.2 {}
C {lab_pin.sym} 580 700 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 620 670 0 1 {name=l42 lab=gb}
C {lab_pin.sym} 620 730 0 1 {name=l43 lab=rb}
C {lab_pin.sym} 620 700 0 1 {name=l44 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 900 700 0 0 {name=CB model=cap_cmim w=8.49e-6 l=8.49e-6 m=1 spiceprefix=X}
T {about four times the gate} 940 630 0 0 0.2 0.2 {}
C {lab_pin.sym} 900 670 0 0 {name=l45 lab=gb}
C {lab_pin.sym} 900 730 0 0 {name=l46 lab=nb}
C {sg13g2_pr/cap_cmim.sym} 1200 700 0 0 {name=CBrep model=cap_cmim w=6e-6 l=6e-6 m=1 spiceprefix=X}
T {holds the replica through a pulse} 1240 630 0 0 0.2 0.2 {}
C {lab_pin.sym} 1200 670 0 0 {name=l47 lab=rb}
C {lab_pin.sym} 1200 730 0 0 {name=l48 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1000 0 0 {name=MD l=0.13u w=6.6u ng=11 m=1 model=sg13_lv_nmos spiceprefix=X}
T {11 units, outer pull lobe} 40 930 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 1000 0 0 {name=l49 lab=gd}
C {lab_pin.sym} 20 970 0 1 {name=l50 lab=out}
C {lab_pin.sym} 20 1030 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 20 1000 0 1 {name=l52 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1000 0 0 {name=MDrep l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {one finger of MD, drawn among its fingers} 340 930 0 0 0.2 0.2 {}
C {lab_pin.sym} 280 1000 0 0 {name=l53 lab=rd}
C {lab_pin.sym} 320 970 0 1 {name=l54 lab=rd}
C {lab_pin.sym} 320 1030 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 320 1000 0 1 {name=l56 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1000 0 0 {name=MDiso l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {long channel, keeps the replica from clamping the tip} 640 930 0 0 0.2 0.2 {}
C {lab_pin.sym} 580 1000 0 0 {name=l57 lab=vdd}
C {lab_pin.sym} 620 970 0 1 {name=l58 lab=gd}
C {lab_pin.sym} 620 1030 0 1 {name=l59 lab=rd}
C {lab_pin.sym} 620 1000 0 1 {name=l60 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 900 1000 0 0 {name=CD model=cap_cmim w=6.83e-6 l=6.83e-6 m=1 spiceprefix=X}
T {about four times the gate} 940 930 0 0 0.2 0.2 {}
C {lab_pin.sym} 900 970 0 0 {name=l61 lab=gd}
C {lab_pin.sym} 900 1030 0 0 {name=l62 lab=nd}
C {sg13g2_pr/cap_cmim.sym} 1200 1000 0 0 {name=CDrep model=cap_cmim w=6e-6 l=6e-6 m=1 spiceprefix=X}
T {holds the replica through a pulse} 1240 930 0 0 0.2 0.2 {}
C {lab_pin.sym} 1200 970 0 0 {name=l63 lab=rd}
C {lab_pin.sym} 1200 1030 0 0 {name=l64 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1300 0 0 {name=MQP l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {takes iq_p} 40 1230 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 1300 0 0 {name=l65 lab=iq_p}
C {lab_pin.sym} 20 1270 0 1 {name=l66 lab=iq_p}
C {lab_pin.sym} 20 1330 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 20 1300 0 1 {name=l68 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1300 0 0 {name=MSA l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {2 uA into each push replica} 340 1230 0 0 0.2 0.2 {}
C {lab_pin.sym} 280 1300 0 0 {name=l69 lab=iq_p}
C {lab_pin.sym} 320 1270 0 1 {name=l70 lab=ra}
C {lab_pin.sym} 320 1330 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 320 1300 0 1 {name=l72 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1300 0 0 {name=MSC l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 1300 0 0 {name=l73 lab=iq_p}
C {lab_pin.sym} 620 1270 0 1 {name=l74 lab=rc}
C {lab_pin.sym} 620 1330 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 620 1300 0 1 {name=l76 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1300 0 0 {name=MQN l=2u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {wide, keeps iq_n up at slow} 940 1230 0 0 0.2 0.2 {}
C {lab_pin.sym} 880 1300 0 0 {name=l77 lab=iq_n}
C {lab_pin.sym} 920 1270 0 1 {name=l78 lab=vdd}
C {lab_pin.sym} 920 1330 0 1 {name=l79 lab=iq_n}
C {lab_pin.sym} 920 1300 0 1 {name=l80 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1300 0 0 {name=MSB l=2u w=4.14u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {29/28 of 2 uA, so pull idles like push} 1240 1230 0 0 0.2 0.2 {}
C {lab_pin.sym} 1180 1300 0 0 {name=l81 lab=iq_n}
C {lab_pin.sym} 1220 1270 0 1 {name=l82 lab=vdd}
C {lab_pin.sym} 1220 1330 0 1 {name=l83 lab=rb}
C {lab_pin.sym} 1220 1300 0 1 {name=l84 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1300 0 0 {name=MSD l=2u w=4.14u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 1300 0 0 {name=l85 lab=iq_n}
C {lab_pin.sym} 1520 1270 0 1 {name=l86 lab=vdd}
C {lab_pin.sym} 1520 1330 0 1 {name=l87 lab=rd}
C {lab_pin.sym} 1520 1300 0 1 {name=l88 lab=vdd}
