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
C {opin.sym} -400 -280 0 0 {name=p9 lab=ga}
C {opin.sym} -400 -240 0 0 {name=p10 lab=gb}
C {opin.sym} -400 -200 0 0 {name=p11 lab=gc}
C {opin.sym} -400 -160 0 0 {name=p12 lab=gd}
C {iopin.sym} -400 -120 0 0 {name=p13 lab=vdd}
C {iopin.sym} -400 -80 0 0 {name=p14 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -400 0 0 {name=MA1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {tap input, 1u n plus 2u p on every tap} 40 -450 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 -400 0 0 {name=l1 lab=bn0}
C {lab_pin.sym} 20 -430 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} 20 -370 0 1 {name=l3 lab=bn0i}
C {lab_pin.sym} 20 -400 0 1 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -260 0 0 {name=MA2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 -260 0 0 {name=l5 lab=bn0}
C {lab_pin.sym} 20 -290 0 1 {name=l6 lab=bn0i}
C {lab_pin.sym} 20 -230 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 20 -260 0 1 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -400 0 0 {name=MA3 l=0.13u w=5.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {sharpens the tap edge for the window gate} 240 -450 0 0 0.2 0.2 {}
C {lab_pin.sym} 180 -400 0 0 {name=l9 lab=bn0i}
C {lab_pin.sym} 220 -430 0 1 {name=l10 lab=vdd}
C {lab_pin.sym} 220 -370 0 1 {name=l11 lab=bn0b}
C {lab_pin.sym} 220 -400 0 1 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -260 0 0 {name=MA4 l=0.13u w=2.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 -260 0 0 {name=l13 lab=bn0i}
C {lab_pin.sym} 220 -290 0 1 {name=l14 lab=bn0b}
C {lab_pin.sym} 220 -230 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 220 -260 0 1 {name=l16 lab=vss}
C {capa.sym} 120 -100 0 0 {name=CA1 m=1 value=1f}
T {wire, 5 um} 140 -110 0 0 0.2 0.2 {}
C {lab_pin.sym} 120 -130 0 0 {name=l17 lab=bn0i}
C {lab_pin.sym} 120 -70 0 0 {name=l18 lab=vss}
C {capa.sym} 300 -100 0 0 {name=CA2 m=1 value=1f}
T {wire, 5 um} 320 -110 0 0 0.2 0.2 {}
C {lab_pin.sym} 300 -130 0 0 {name=l19 lab=bn0b}
C {lab_pin.sym} 300 -70 0 0 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -400 0 0 {name=MA5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 -400 0 0 {name=l21 lab=bn1}
C {lab_pin.sym} 420 -430 0 1 {name=l22 lab=vdd}
C {lab_pin.sym} 420 -370 0 1 {name=l23 lab=bn1i}
C {lab_pin.sym} 420 -400 0 1 {name=l24 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -260 0 0 {name=MA6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 -260 0 0 {name=l25 lab=bn1}
C {lab_pin.sym} 420 -290 0 1 {name=l26 lab=bn1i}
C {lab_pin.sym} 420 -230 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 420 -260 0 1 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -400 0 0 {name=MA7 l=0.13u w=5.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -400 0 0 {name=l29 lab=bn1i}
C {lab_pin.sym} 620 -430 0 1 {name=l30 lab=vdd}
C {lab_pin.sym} 620 -370 0 1 {name=l31 lab=bn1b}
C {lab_pin.sym} 620 -400 0 1 {name=l32 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -260 0 0 {name=MA8 l=0.13u w=2.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 -260 0 0 {name=l33 lab=bn1i}
C {lab_pin.sym} 620 -290 0 1 {name=l34 lab=bn1b}
C {lab_pin.sym} 620 -230 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 620 -260 0 1 {name=l36 lab=vss}
C {capa.sym} 520 -100 0 0 {name=CA3 m=1 value=1f}
T {wire, 5 um} 540 -110 0 0 0.2 0.2 {}
C {lab_pin.sym} 520 -130 0 0 {name=l37 lab=bn1i}
C {lab_pin.sym} 520 -70 0 0 {name=l38 lab=vss}
C {capa.sym} 700 -100 0 0 {name=CA4 m=1 value=1f}
T {wire, 5 um} 720 -110 0 0 0.2 0.2 {}
C {lab_pin.sym} 700 -130 0 0 {name=l39 lab=bn1b}
C {lab_pin.sym} 700 -70 0 0 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -400 0 0 {name=MA9 l=0.13u w=2.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {stack slope sets the triangle, late input on top, outer lobe scaled down} 940 -450 0 0 0.2 0.2 {}
C {lab_pin.sym} 880 -400 0 0 {name=l41 lab=bn0b}
C {lab_pin.sym} 920 -430 0 1 {name=l42 lab=ga}
C {lab_pin.sym} 920 -370 0 1 {name=l43 lab=gax}
C {lab_pin.sym} 920 -400 0 1 {name=l44 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -260 0 0 {name=MA10 l=0.13u w=2.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 -260 0 0 {name=l45 lab=bn1b}
C {lab_pin.sym} 920 -290 0 1 {name=l46 lab=gax}
C {lab_pin.sym} 920 -230 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 920 -260 0 1 {name=l48 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -400 0 0 {name=MA11 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {sharp release ends the lobe} 1140 -450 0 0 0.2 0.2 {}
C {lab_pin.sym} 1080 -400 0 0 {name=l49 lab=bn0b}
C {lab_pin.sym} 1120 -430 0 1 {name=l50 lab=vdd}
C {lab_pin.sym} 1120 -370 0 1 {name=l51 lab=ga}
C {lab_pin.sym} 1120 -400 0 1 {name=l52 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -260 0 0 {name=MA12 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1080 -260 0 0 {name=l53 lab=bn1b}
C {lab_pin.sym} 1120 -290 0 1 {name=l54 lab=vdd}
C {lab_pin.sym} 1120 -230 0 1 {name=l55 lab=ga}
C {lab_pin.sym} 1120 -260 0 1 {name=l56 lab=vdd}
C {capa.sym} 1000 -100 0 0 {name=CA5 m=1 value=1f}
T {wire, 5 um} 1020 -110 0 0 0.2 0.2 {}
C {lab_pin.sym} 1000 -130 0 0 {name=l57 lab=gax}
C {lab_pin.sym} 1000 -70 0 0 {name=l58 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=MB1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {tap input, 1u n plus 2u p on every tap} 40 350 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 400 0 0 {name=l59 lab=bp1}
C {lab_pin.sym} 20 370 0 1 {name=l60 lab=vdd}
C {lab_pin.sym} 20 430 0 1 {name=l61 lab=bp1i}
C {lab_pin.sym} 20 400 0 1 {name=l62 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 540 0 0 {name=MB2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 540 0 0 {name=l63 lab=bp1}
C {lab_pin.sym} 20 510 0 1 {name=l64 lab=bp1i}
C {lab_pin.sym} 20 570 0 1 {name=l65 lab=vss}
C {lab_pin.sym} 20 540 0 1 {name=l66 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 400 0 0 {name=MB3 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {sharpens the tap edge for the window gate} 240 350 0 0 0.2 0.2 {}
C {lab_pin.sym} 180 400 0 0 {name=l67 lab=bp1i}
C {lab_pin.sym} 220 370 0 1 {name=l68 lab=vdd}
C {lab_pin.sym} 220 430 0 1 {name=l69 lab=bp1b}
C {lab_pin.sym} 220 400 0 1 {name=l70 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 540 0 0 {name=MB4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 540 0 0 {name=l71 lab=bp1i}
C {lab_pin.sym} 220 510 0 1 {name=l72 lab=bp1b}
C {lab_pin.sym} 220 570 0 1 {name=l73 lab=vss}
C {lab_pin.sym} 220 540 0 1 {name=l74 lab=vss}
C {capa.sym} 120 700 0 0 {name=CB1 m=1 value=1f}
T {wire, 5 um} 140 690 0 0 0.2 0.2 {}
C {lab_pin.sym} 120 670 0 0 {name=l75 lab=bp1i}
C {lab_pin.sym} 120 730 0 0 {name=l76 lab=vss}
C {capa.sym} 300 700 0 0 {name=CB2 m=1 value=1f}
T {wire, 5 um} 320 690 0 0 0.2 0.2 {}
C {lab_pin.sym} 300 670 0 0 {name=l77 lab=bp1b}
C {lab_pin.sym} 300 730 0 0 {name=l78 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 400 0 0 {name=MB5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 400 0 0 {name=l79 lab=bp2}
C {lab_pin.sym} 420 370 0 1 {name=l80 lab=vdd}
C {lab_pin.sym} 420 430 0 1 {name=l81 lab=bp2i}
C {lab_pin.sym} 420 400 0 1 {name=l82 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 540 0 0 {name=MB6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 540 0 0 {name=l83 lab=bp2}
C {lab_pin.sym} 420 510 0 1 {name=l84 lab=bp2i}
C {lab_pin.sym} 420 570 0 1 {name=l85 lab=vss}
C {lab_pin.sym} 420 540 0 1 {name=l86 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 400 0 0 {name=MB7 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 400 0 0 {name=l87 lab=bp2i}
C {lab_pin.sym} 620 370 0 1 {name=l88 lab=vdd}
C {lab_pin.sym} 620 430 0 1 {name=l89 lab=bp2b}
C {lab_pin.sym} 620 400 0 1 {name=l90 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 540 0 0 {name=MB8 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 540 0 0 {name=l91 lab=bp2i}
C {lab_pin.sym} 620 510 0 1 {name=l92 lab=bp2b}
C {lab_pin.sym} 620 570 0 1 {name=l93 lab=vss}
C {lab_pin.sym} 620 540 0 1 {name=l94 lab=vss}
C {capa.sym} 520 700 0 0 {name=CB3 m=1 value=1f}
T {wire, 5 um} 540 690 0 0 0.2 0.2 {}
C {lab_pin.sym} 520 670 0 0 {name=l95 lab=bp2i}
C {lab_pin.sym} 520 730 0 0 {name=l96 lab=vss}
C {capa.sym} 700 700 0 0 {name=CB4 m=1 value=1f}
T {wire, 5 um} 720 690 0 0 0.2 0.2 {}
C {lab_pin.sym} 700 670 0 0 {name=l97 lab=bp2b}
C {lab_pin.sym} 700 730 0 0 {name=l98 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 400 0 0 {name=MB9 l=0.13u w=12u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {stack slope sets the triangle, late input at the output} 940 350 0 0 0.2 0.2 {}
C {lab_pin.sym} 880 400 0 0 {name=l99 lab=bp1b}
C {lab_pin.sym} 920 370 0 1 {name=l100 lab=gbx}
C {lab_pin.sym} 920 430 0 1 {name=l101 lab=gb}
C {lab_pin.sym} 920 400 0 1 {name=l102 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 540 0 0 {name=MB10 l=0.13u w=12u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 880 540 0 0 {name=l103 lab=bp2b}
C {lab_pin.sym} 920 510 0 1 {name=l104 lab=vdd}
C {lab_pin.sym} 920 570 0 1 {name=l105 lab=gbx}
C {lab_pin.sym} 920 540 0 1 {name=l106 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 400 0 0 {name=MB11 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {sharp release ends the lobe} 1140 350 0 0 0.2 0.2 {}
C {lab_pin.sym} 1080 400 0 0 {name=l107 lab=bp1b}
C {lab_pin.sym} 1120 370 0 1 {name=l108 lab=gb}
C {lab_pin.sym} 1120 430 0 1 {name=l109 lab=vss}
C {lab_pin.sym} 1120 400 0 1 {name=l110 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 540 0 0 {name=MB12 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1080 540 0 0 {name=l111 lab=bp2b}
C {lab_pin.sym} 1120 510 0 1 {name=l112 lab=gb}
C {lab_pin.sym} 1120 570 0 1 {name=l113 lab=vss}
C {lab_pin.sym} 1120 540 0 1 {name=l114 lab=vss}
C {capa.sym} 1000 700 0 0 {name=CB5 m=1 value=1f}
T {wire, 5 um} 1020 690 0 0 0.2 0.2 {}
C {lab_pin.sym} 1000 670 0 0 {name=l115 lab=gbx}
C {lab_pin.sym} 1000 730 0 0 {name=l116 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=MC1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {tap input, 1u n plus 2u p on every tap} 40 1150 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 1200 0 0 {name=l117 lab=bn2}
C {lab_pin.sym} 20 1170 0 1 {name=l118 lab=vdd}
C {lab_pin.sym} 20 1230 0 1 {name=l119 lab=bn2i}
C {lab_pin.sym} 20 1200 0 1 {name=l120 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1340 0 0 {name=MC2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 1340 0 0 {name=l121 lab=bn2}
C {lab_pin.sym} 20 1310 0 1 {name=l122 lab=bn2i}
C {lab_pin.sym} 20 1370 0 1 {name=l123 lab=vss}
C {lab_pin.sym} 20 1340 0 1 {name=l124 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1200 0 0 {name=MC3 l=0.13u w=5.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {sharpens the tap edge for the window gate} 240 1150 0 0 0.2 0.2 {}
C {lab_pin.sym} 180 1200 0 0 {name=l125 lab=bn2i}
C {lab_pin.sym} 220 1170 0 1 {name=l126 lab=vdd}
C {lab_pin.sym} 220 1230 0 1 {name=l127 lab=bn2b}
C {lab_pin.sym} 220 1200 0 1 {name=l128 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1340 0 0 {name=MC4 l=0.13u w=2.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 1340 0 0 {name=l129 lab=bn2i}
C {lab_pin.sym} 220 1310 0 1 {name=l130 lab=bn2b}
C {lab_pin.sym} 220 1370 0 1 {name=l131 lab=vss}
C {lab_pin.sym} 220 1340 0 1 {name=l132 lab=vss}
C {capa.sym} 120 1500 0 0 {name=CC1 m=1 value=1f}
T {wire, 5 um} 140 1490 0 0 0.2 0.2 {}
C {lab_pin.sym} 120 1470 0 0 {name=l133 lab=bn2i}
C {lab_pin.sym} 120 1530 0 0 {name=l134 lab=vss}
C {capa.sym} 300 1500 0 0 {name=CC2 m=1 value=1f}
T {wire, 5 um} 320 1490 0 0 0.2 0.2 {}
C {lab_pin.sym} 300 1470 0 0 {name=l135 lab=bn2b}
C {lab_pin.sym} 300 1530 0 0 {name=l136 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1200 0 0 {name=MC5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 1200 0 0 {name=l137 lab=bn3}
C {lab_pin.sym} 420 1170 0 1 {name=l138 lab=vdd}
C {lab_pin.sym} 420 1230 0 1 {name=l139 lab=bn3i}
C {lab_pin.sym} 420 1200 0 1 {name=l140 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1340 0 0 {name=MC6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 1340 0 0 {name=l141 lab=bn3}
C {lab_pin.sym} 420 1310 0 1 {name=l142 lab=bn3i}
C {lab_pin.sym} 420 1370 0 1 {name=l143 lab=vss}
C {lab_pin.sym} 420 1340 0 1 {name=l144 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1200 0 0 {name=MC7 l=0.13u w=5.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 1200 0 0 {name=l145 lab=bn3i}
C {lab_pin.sym} 620 1170 0 1 {name=l146 lab=vdd}
C {lab_pin.sym} 620 1230 0 1 {name=l147 lab=bn3b}
C {lab_pin.sym} 620 1200 0 1 {name=l148 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1340 0 0 {name=MC8 l=0.13u w=2.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 1340 0 0 {name=l149 lab=bn3i}
C {lab_pin.sym} 620 1310 0 1 {name=l150 lab=bn3b}
C {lab_pin.sym} 620 1370 0 1 {name=l151 lab=vss}
C {lab_pin.sym} 620 1340 0 1 {name=l152 lab=vss}
C {capa.sym} 520 1500 0 0 {name=CC3 m=1 value=1f}
T {wire, 5 um} 540 1490 0 0 0.2 0.2 {}
C {lab_pin.sym} 520 1470 0 0 {name=l153 lab=bn3i}
C {lab_pin.sym} 520 1530 0 0 {name=l154 lab=vss}
C {capa.sym} 700 1500 0 0 {name=CC4 m=1 value=1f}
T {wire, 5 um} 720 1490 0 0 0.2 0.2 {}
C {lab_pin.sym} 700 1470 0 0 {name=l155 lab=bn3b}
C {lab_pin.sym} 700 1530 0 0 {name=l156 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1200 0 0 {name=MC9 l=0.13u w=5.2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {stack slope sets the triangle, late input on top} 940 1150 0 0 0.2 0.2 {}
C {lab_pin.sym} 880 1200 0 0 {name=l157 lab=bn2b}
C {lab_pin.sym} 920 1170 0 1 {name=l158 lab=gc}
C {lab_pin.sym} 920 1230 0 1 {name=l159 lab=gcx}
C {lab_pin.sym} 920 1200 0 1 {name=l160 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1340 0 0 {name=MC10 l=0.13u w=5.2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 1340 0 0 {name=l161 lab=bn3b}
C {lab_pin.sym} 920 1310 0 1 {name=l162 lab=gcx}
C {lab_pin.sym} 920 1370 0 1 {name=l163 lab=vss}
C {lab_pin.sym} 920 1340 0 1 {name=l164 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 1200 0 0 {name=MC11 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {sharp release ends the lobe} 1140 1150 0 0 0.2 0.2 {}
C {lab_pin.sym} 1080 1200 0 0 {name=l165 lab=bn2b}
C {lab_pin.sym} 1120 1170 0 1 {name=l166 lab=vdd}
C {lab_pin.sym} 1120 1230 0 1 {name=l167 lab=gc}
C {lab_pin.sym} 1120 1200 0 1 {name=l168 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 1340 0 0 {name=MC12 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1080 1340 0 0 {name=l169 lab=bn3b}
C {lab_pin.sym} 1120 1310 0 1 {name=l170 lab=vdd}
C {lab_pin.sym} 1120 1370 0 1 {name=l171 lab=gc}
C {lab_pin.sym} 1120 1340 0 1 {name=l172 lab=vdd}
C {capa.sym} 1000 1500 0 0 {name=CC5 m=1 value=1f}
T {wire, 5 um} 1020 1490 0 0 0.2 0.2 {}
C {lab_pin.sym} 1000 1470 0 0 {name=l173 lab=gcx}
C {lab_pin.sym} 1000 1530 0 0 {name=l174 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2000 0 0 {name=MD1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {tap input, 1u n plus 2u p on every tap} 40 1950 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 2000 0 0 {name=l175 lab=bp3}
C {lab_pin.sym} 20 1970 0 1 {name=l176 lab=vdd}
C {lab_pin.sym} 20 2030 0 1 {name=l177 lab=bp3i}
C {lab_pin.sym} 20 2000 0 1 {name=l178 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2140 0 0 {name=MD2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 2140 0 0 {name=l179 lab=bp3}
C {lab_pin.sym} 20 2110 0 1 {name=l180 lab=bp3i}
C {lab_pin.sym} 20 2170 0 1 {name=l181 lab=vss}
C {lab_pin.sym} 20 2140 0 1 {name=l182 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 2000 0 0 {name=MD3 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {sharpens the tap edge for the window gate} 240 1950 0 0 0.2 0.2 {}
C {lab_pin.sym} 180 2000 0 0 {name=l183 lab=bp3i}
C {lab_pin.sym} 220 1970 0 1 {name=l184 lab=vdd}
C {lab_pin.sym} 220 2030 0 1 {name=l185 lab=bp3b}
C {lab_pin.sym} 220 2000 0 1 {name=l186 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 2140 0 0 {name=MD4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 2140 0 0 {name=l187 lab=bp3i}
C {lab_pin.sym} 220 2110 0 1 {name=l188 lab=bp3b}
C {lab_pin.sym} 220 2170 0 1 {name=l189 lab=vss}
C {lab_pin.sym} 220 2140 0 1 {name=l190 lab=vss}
C {capa.sym} 120 2300 0 0 {name=CD1 m=1 value=1f}
T {wire, 5 um} 140 2290 0 0 0.2 0.2 {}
C {lab_pin.sym} 120 2270 0 0 {name=l191 lab=bp3i}
C {lab_pin.sym} 120 2330 0 0 {name=l192 lab=vss}
C {capa.sym} 300 2300 0 0 {name=CD2 m=1 value=1f}
T {wire, 5 um} 320 2290 0 0 0.2 0.2 {}
C {lab_pin.sym} 300 2270 0 0 {name=l193 lab=bp3b}
C {lab_pin.sym} 300 2330 0 0 {name=l194 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 2000 0 0 {name=MD5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 2000 0 0 {name=l195 lab=bp4}
C {lab_pin.sym} 420 1970 0 1 {name=l196 lab=vdd}
C {lab_pin.sym} 420 2030 0 1 {name=l197 lab=bp4i}
C {lab_pin.sym} 420 2000 0 1 {name=l198 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 2140 0 0 {name=MD6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 2140 0 0 {name=l199 lab=bp4}
C {lab_pin.sym} 420 2110 0 1 {name=l200 lab=bp4i}
C {lab_pin.sym} 420 2170 0 1 {name=l201 lab=vss}
C {lab_pin.sym} 420 2140 0 1 {name=l202 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 2000 0 0 {name=MD7 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 2000 0 0 {name=l203 lab=bp4i}
C {lab_pin.sym} 620 1970 0 1 {name=l204 lab=vdd}
C {lab_pin.sym} 620 2030 0 1 {name=l205 lab=bp4b}
C {lab_pin.sym} 620 2000 0 1 {name=l206 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 2140 0 0 {name=MD8 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 2140 0 0 {name=l207 lab=bp4i}
C {lab_pin.sym} 620 2110 0 1 {name=l208 lab=bp4b}
C {lab_pin.sym} 620 2170 0 1 {name=l209 lab=vss}
C {lab_pin.sym} 620 2140 0 1 {name=l210 lab=vss}
C {capa.sym} 520 2300 0 0 {name=CD3 m=1 value=1f}
T {wire, 5 um} 540 2290 0 0 0.2 0.2 {}
C {lab_pin.sym} 520 2270 0 0 {name=l211 lab=bp4i}
C {lab_pin.sym} 520 2330 0 0 {name=l212 lab=vss}
C {capa.sym} 700 2300 0 0 {name=CD4 m=1 value=1f}
T {wire, 5 um} 720 2290 0 0 0.2 0.2 {}
C {lab_pin.sym} 700 2270 0 0 {name=l213 lab=bp4b}
C {lab_pin.sym} 700 2330 0 0 {name=l214 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 2000 0 0 {name=MD9 l=0.13u w=7.8u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
T {stack slope sets the triangle, late input at the output, outer lobe scaled down} 940 1950 0 0 0.2 0.2 {}
C {lab_pin.sym} 880 2000 0 0 {name=l215 lab=bp3b}
C {lab_pin.sym} 920 1970 0 1 {name=l216 lab=gdx}
C {lab_pin.sym} 920 2030 0 1 {name=l217 lab=gd}
C {lab_pin.sym} 920 2000 0 1 {name=l218 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 2140 0 0 {name=MD10 l=0.13u w=7.8u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 880 2140 0 0 {name=l219 lab=bp4b}
C {lab_pin.sym} 920 2110 0 1 {name=l220 lab=vdd}
C {lab_pin.sym} 920 2170 0 1 {name=l221 lab=gdx}
C {lab_pin.sym} 920 2140 0 1 {name=l222 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 2000 0 0 {name=MD11 l=0.13u w=1.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {sharp release ends the lobe} 1140 1950 0 0 0.2 0.2 {}
C {lab_pin.sym} 1080 2000 0 0 {name=l223 lab=bp3b}
C {lab_pin.sym} 1120 1970 0 1 {name=l224 lab=gd}
C {lab_pin.sym} 1120 2030 0 1 {name=l225 lab=vss}
C {lab_pin.sym} 1120 2000 0 1 {name=l226 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 2140 0 0 {name=MD12 l=0.13u w=1.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1080 2140 0 0 {name=l227 lab=bp4b}
C {lab_pin.sym} 1120 2110 0 1 {name=l228 lab=gd}
C {lab_pin.sym} 1120 2170 0 1 {name=l229 lab=vss}
C {lab_pin.sym} 1120 2140 0 1 {name=l230 lab=vss}
C {capa.sym} 1000 2300 0 0 {name=CD5 m=1 value=1f}
T {wire, 5 um} 1020 2290 0 0 0.2 0.2 {}
C {lab_pin.sym} 1000 2270 0 0 {name=l231 lab=gdx}
C {lab_pin.sym} 1000 2330 0 0 {name=l232 lab=vss}
