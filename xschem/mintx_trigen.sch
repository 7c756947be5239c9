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
C {opin.sym} -400 -280 0 0 {name=p9 lab=na}
C {opin.sym} -400 -240 0 0 {name=p10 lab=nb}
C {opin.sym} -400 -200 0 0 {name=p11 lab=nc}
C {opin.sym} -400 -160 0 0 {name=p12 lab=nd}
C {iopin.sym} -400 -120 0 0 {name=p13 lab=vdd}
C {iopin.sym} -400 -80 0 0 {name=p14 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 100 0 0 {name=MAn0P1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {every tap sees this pair alone} 40 30 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 100 0 0 {name=l1 lab=bn0}
C {lab_pin.sym} 20 70 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} 20 130 0 1 {name=l3 lab=bn0x}
C {lab_pin.sym} 20 100 0 1 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 100 0 0 {name=MAn0N1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 100 0 0 {name=l5 lab=bn0}
C {lab_pin.sym} 320 70 0 1 {name=l6 lab=bn0x}
C {lab_pin.sym} 320 130 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 320 100 0 1 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 100 0 0 {name=MAn0P2 l=0.13u w=2.7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {scaled with the gate} 640 30 0 0 0.2 0.2 {}
C {lab_pin.sym} 580 100 0 0 {name=l9 lab=bn0x}
C {lab_pin.sym} 620 70 0 1 {name=l10 lab=vdd}
C {lab_pin.sym} 620 130 0 1 {name=l11 lab=bn0y}
C {lab_pin.sym} 620 100 0 1 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 100 0 0 {name=MAn0N2 l=0.13u w=1.35u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 100 0 0 {name=l13 lab=bn0x}
C {lab_pin.sym} 920 70 0 1 {name=l14 lab=bn0y}
C {lab_pin.sym} 920 130 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 920 100 0 1 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=MAn1P1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 300 0 0 {name=l21 lab=bn1}
C {lab_pin.sym} 20 270 0 1 {name=l22 lab=vdd}
C {lab_pin.sym} 20 330 0 1 {name=l23 lab=bn1x}
C {lab_pin.sym} 20 300 0 1 {name=l24 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 300 0 0 {name=MAn1N1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 300 0 0 {name=l25 lab=bn1}
C {lab_pin.sym} 320 270 0 1 {name=l26 lab=bn1x}
C {lab_pin.sym} 320 330 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 320 300 0 1 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 300 0 0 {name=MAn1P2 l=0.13u w=2.7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 300 0 0 {name=l29 lab=bn1x}
C {lab_pin.sym} 620 270 0 1 {name=l30 lab=vdd}
C {lab_pin.sym} 620 330 0 1 {name=l31 lab=bn1y}
C {lab_pin.sym} 620 300 0 1 {name=l32 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 300 0 0 {name=MAn1N2 l=0.13u w=1.35u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 300 0 0 {name=l33 lab=bn1x}
C {lab_pin.sym} 920 270 0 1 {name=l34 lab=bn1y}
C {lab_pin.sym} 920 330 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 920 300 0 1 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MAS1 l=0.13u w=2.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {opening input at the output} 40 530 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 600 0 0 {name=l41 lab=bn0y}
C {lab_pin.sym} 20 570 0 1 {name=l42 lab=na}
C {lab_pin.sym} 20 630 0 1 {name=l43 lab=as}
C {lab_pin.sym} 20 600 0 1 {name=l44 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 600 0 0 {name=MAS2 l=0.13u w=2.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 600 0 0 {name=l45 lab=bn1y}
C {lab_pin.sym} 320 570 0 1 {name=l46 lab=as}
C {lab_pin.sym} 320 630 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 320 600 0 1 {name=l48 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 600 0 0 {name=MAH l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {holds idle, small to keep its kick off the ramp} 640 530 0 0 0.2 0.2 {}
C {lab_pin.sym} 580 600 0 0 {name=l49 lab=bn0y}
C {lab_pin.sym} 620 570 0 1 {name=l50 lab=vdd}
C {lab_pin.sym} 620 630 0 1 {name=l51 lab=na}
C {lab_pin.sym} 620 600 0 1 {name=l52 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 600 0 0 {name=MAR l=0.13u w=7.2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {release, ends the lobe} 940 530 0 0 0.2 0.2 {}
C {lab_pin.sym} 880 600 0 0 {name=l53 lab=bn1y}
C {lab_pin.sym} 920 570 0 1 {name=l54 lab=vdd}
C {lab_pin.sym} 920 630 0 1 {name=l55 lab=na}
C {lab_pin.sym} 920 600 0 1 {name=l56 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 900 0 0 {name=MBp1P1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {every tap sees this pair alone} 40 830 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 900 0 0 {name=l59 lab=bp1}
C {lab_pin.sym} 20 870 0 1 {name=l60 lab=vdd}
C {lab_pin.sym} 20 930 0 1 {name=l61 lab=bp1x}
C {lab_pin.sym} 20 900 0 1 {name=l62 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 900 0 0 {name=MBp1N1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 900 0 0 {name=l63 lab=bp1}
C {lab_pin.sym} 320 870 0 1 {name=l64 lab=bp1x}
C {lab_pin.sym} 320 930 0 1 {name=l65 lab=vss}
C {lab_pin.sym} 320 900 0 1 {name=l66 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 900 0 0 {name=MBp1P2 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {sized to the gate input} 640 830 0 0 0.2 0.2 {}
C {lab_pin.sym} 580 900 0 0 {name=l67 lab=bp1x}
C {lab_pin.sym} 620 870 0 1 {name=l68 lab=vdd}
C {lab_pin.sym} 620 930 0 1 {name=l69 lab=bp1y}
C {lab_pin.sym} 620 900 0 1 {name=l70 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 900 0 0 {name=MBp1N2 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 900 0 0 {name=l71 lab=bp1x}
C {lab_pin.sym} 920 870 0 1 {name=l72 lab=bp1y}
C {lab_pin.sym} 920 930 0 1 {name=l73 lab=vss}
C {lab_pin.sym} 920 900 0 1 {name=l74 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1100 0 0 {name=MBp2P1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 1100 0 0 {name=l79 lab=bp2}
C {lab_pin.sym} 20 1070 0 1 {name=l80 lab=vdd}
C {lab_pin.sym} 20 1130 0 1 {name=l81 lab=bp2x}
C {lab_pin.sym} 20 1100 0 1 {name=l82 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1100 0 0 {name=MBp2N1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 1100 0 0 {name=l83 lab=bp2}
C {lab_pin.sym} 320 1070 0 1 {name=l84 lab=bp2x}
C {lab_pin.sym} 320 1130 0 1 {name=l85 lab=vss}
C {lab_pin.sym} 320 1100 0 1 {name=l86 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1100 0 0 {name=MBp2P2 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 1100 0 0 {name=l87 lab=bp2x}
C {lab_pin.sym} 620 1070 0 1 {name=l88 lab=vdd}
C {lab_pin.sym} 620 1130 0 1 {name=l89 lab=bp2y}
C {lab_pin.sym} 620 1100 0 1 {name=l90 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1100 0 0 {name=MBp2N2 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 1100 0 0 {name=l91 lab=bp2x}
C {lab_pin.sym} 920 1070 0 1 {name=l92 lab=bp2y}
C {lab_pin.sym} 920 1130 0 1 {name=l93 lab=vss}
C {lab_pin.sym} 920 1100 0 1 {name=l94 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1400 0 0 {name=MBS1 l=0.13u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {opening input at the output} 40 1330 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 1400 0 0 {name=l99 lab=bp1y}
C {lab_pin.sym} 20 1370 0 1 {name=l100 lab=bs}
C {lab_pin.sym} 20 1430 0 1 {name=l101 lab=nb}
C {lab_pin.sym} 20 1400 0 1 {name=l102 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1400 0 0 {name=MBS2 l=0.13u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 1400 0 0 {name=l103 lab=bp2y}
C {lab_pin.sym} 320 1370 0 1 {name=l104 lab=vdd}
C {lab_pin.sym} 320 1430 0 1 {name=l105 lab=bs}
C {lab_pin.sym} 320 1400 0 1 {name=l106 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1400 0 0 {name=MBH l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {holds idle, small to keep its kick off the ramp} 640 1330 0 0 0.2 0.2 {}
C {lab_pin.sym} 580 1400 0 0 {name=l107 lab=bp1y}
C {lab_pin.sym} 620 1370 0 1 {name=l108 lab=nb}
C {lab_pin.sym} 620 1430 0 1 {name=l109 lab=vss}
C {lab_pin.sym} 620 1400 0 1 {name=l110 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1400 0 0 {name=MBR l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {release, ends the lobe} 940 1330 0 0 0.2 0.2 {}
C {lab_pin.sym} 880 1400 0 0 {name=l111 lab=bp2y}
C {lab_pin.sym} 920 1370 0 1 {name=l112 lab=nb}
C {lab_pin.sym} 920 1430 0 1 {name=l113 lab=vss}
C {lab_pin.sym} 920 1400 0 1 {name=l114 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1700 0 0 {name=MCn2P1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {every tap sees this pair alone} 40 1630 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 1700 0 0 {name=l117 lab=bn2}
C {lab_pin.sym} 20 1670 0 1 {name=l118 lab=vdd}
C {lab_pin.sym} 20 1730 0 1 {name=l119 lab=bn2x}
C {lab_pin.sym} 20 1700 0 1 {name=l120 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1700 0 0 {name=MCn2N1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 1700 0 0 {name=l121 lab=bn2}
C {lab_pin.sym} 320 1670 0 1 {name=l122 lab=bn2x}
C {lab_pin.sym} 320 1730 0 1 {name=l123 lab=vss}
C {lab_pin.sym} 320 1700 0 1 {name=l124 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1700 0 0 {name=MCn2P2 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {sized to the gate input} 640 1630 0 0 0.2 0.2 {}
C {lab_pin.sym} 580 1700 0 0 {name=l125 lab=bn2x}
C {lab_pin.sym} 620 1670 0 1 {name=l126 lab=vdd}
C {lab_pin.sym} 620 1730 0 1 {name=l127 lab=bn2y}
C {lab_pin.sym} 620 1700 0 1 {name=l128 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1700 0 0 {name=MCn2N2 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 1700 0 0 {name=l129 lab=bn2x}
C {lab_pin.sym} 920 1670 0 1 {name=l130 lab=bn2y}
C {lab_pin.sym} 920 1730 0 1 {name=l131 lab=vss}
C {lab_pin.sym} 920 1700 0 1 {name=l132 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1900 0 0 {name=MCn3P1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 1900 0 0 {name=l137 lab=bn3}
C {lab_pin.sym} 20 1870 0 1 {name=l138 lab=vdd}
C {lab_pin.sym} 20 1930 0 1 {name=l139 lab=bn3x}
C {lab_pin.sym} 20 1900 0 1 {name=l140 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1900 0 0 {name=MCn3N1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 1900 0 0 {name=l141 lab=bn3}
C {lab_pin.sym} 320 1870 0 1 {name=l142 lab=bn3x}
C {lab_pin.sym} 320 1930 0 1 {name=l143 lab=vss}
C {lab_pin.sym} 320 1900 0 1 {name=l144 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1900 0 0 {name=MCn3P2 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 1900 0 0 {name=l145 lab=bn3x}
C {lab_pin.sym} 620 1870 0 1 {name=l146 lab=vdd}
C {lab_pin.sym} 620 1930 0 1 {name=l147 lab=bn3y}
C {lab_pin.sym} 620 1900 0 1 {name=l148 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1900 0 0 {name=MCn3N2 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 1900 0 0 {name=l149 lab=bn3x}
C {lab_pin.sym} 920 1870 0 1 {name=l150 lab=bn3y}
C {lab_pin.sym} 920 1930 0 1 {name=l151 lab=vss}
C {lab_pin.sym} 920 1900 0 1 {name=l152 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2200 0 0 {name=MCS1 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {opening input at the output} 40 2130 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 2200 0 0 {name=l157 lab=bn2y}
C {lab_pin.sym} 20 2170 0 1 {name=l158 lab=nc}
C {lab_pin.sym} 20 2230 0 1 {name=l159 lab=cs}
C {lab_pin.sym} 20 2200 0 1 {name=l160 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 2200 0 0 {name=MCS2 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 2200 0 0 {name=l161 lab=bn3y}
C {lab_pin.sym} 320 2170 0 1 {name=l162 lab=cs}
C {lab_pin.sym} 320 2230 0 1 {name=l163 lab=vss}
C {lab_pin.sym} 320 2200 0 1 {name=l164 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 2200 0 0 {name=MCH l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {holds idle, small to keep its kick off the ramp} 640 2130 0 0 0.2 0.2 {}
C {lab_pin.sym} 580 2200 0 0 {name=l165 lab=bn2y}
C {lab_pin.sym} 620 2170 0 1 {name=l166 lab=vdd}
C {lab_pin.sym} 620 2230 0 1 {name=l167 lab=nc}
C {lab_pin.sym} 620 2200 0 1 {name=l168 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 2200 0 0 {name=MCR l=0.13u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {release, ends the lobe} 940 2130 0 0 0.2 0.2 {}
C {lab_pin.sym} 880 2200 0 0 {name=l169 lab=bn3y}
C {lab_pin.sym} 920 2170 0 1 {name=l170 lab=vdd}
C {lab_pin.sym} 920 2230 0 1 {name=l171 lab=nc}
C {lab_pin.sym} 920 2200 0 1 {name=l172 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2500 0 0 {name=MDp3P1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {every tap sees this pair alone} 40 2430 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 2500 0 0 {name=l175 lab=bp3}
C {lab_pin.sym} 20 2470 0 1 {name=l176 lab=vdd}
C {lab_pin.sym} 20 2530 0 1 {name=l177 lab=bp3x}
C {lab_pin.sym} 20 2500 0 1 {name=l178 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 2500 0 0 {name=MDp3N1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 2500 0 0 {name=l179 lab=bp3}
C {lab_pin.sym} 320 2470 0 1 {name=l180 lab=bp3x}
C {lab_pin.sym} 320 2530 0 1 {name=l181 lab=vss}
C {lab_pin.sym} 320 2500 0 1 {name=l182 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 2500 0 0 {name=MDp3P2 l=0.13u w=3.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {scaled with the gate} 640 2430 0 0 0.2 0.2 {}
C {lab_pin.sym} 580 2500 0 0 {name=l183 lab=bp3x}
C {lab_pin.sym} 620 2470 0 1 {name=l184 lab=vdd}
C {lab_pin.sym} 620 2530 0 1 {name=l185 lab=bp3y}
C {lab_pin.sym} 620 2500 0 1 {name=l186 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 2500 0 0 {name=MDp3N2 l=0.13u w=1.95u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 2500 0 0 {name=l187 lab=bp3x}
C {lab_pin.sym} 920 2470 0 1 {name=l188 lab=bp3y}
C {lab_pin.sym} 920 2530 0 1 {name=l189 lab=vss}
C {lab_pin.sym} 920 2500 0 1 {name=l190 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2700 0 0 {name=MDp4P1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 2700 0 0 {name=l195 lab=bp4}
C {lab_pin.sym} 20 2670 0 1 {name=l196 lab=vdd}
C {lab_pin.sym} 20 2730 0 1 {name=l197 lab=bp4x}
C {lab_pin.sym} 20 2700 0 1 {name=l198 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 2700 0 0 {name=MDp4N1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 2700 0 0 {name=l199 lab=bp4}
C {lab_pin.sym} 320 2670 0 1 {name=l200 lab=bp4x}
C {lab_pin.sym} 320 2730 0 1 {name=l201 lab=vss}
C {lab_pin.sym} 320 2700 0 1 {name=l202 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 2700 0 0 {name=MDp4P2 l=0.13u w=3.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 2700 0 0 {name=l203 lab=bp4x}
C {lab_pin.sym} 620 2670 0 1 {name=l204 lab=vdd}
C {lab_pin.sym} 620 2730 0 1 {name=l205 lab=bp4y}
C {lab_pin.sym} 620 2700 0 1 {name=l206 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 2700 0 0 {name=MDp4N2 l=0.13u w=1.95u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 2700 0 0 {name=l207 lab=bp4x}
C {lab_pin.sym} 920 2670 0 1 {name=l208 lab=bp4y}
C {lab_pin.sym} 920 2730 0 1 {name=l209 lab=vss}
C {lab_pin.sym} 920 2700 0 1 {name=l210 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3000 0 0 {name=MDS1 l=0.13u w=10.5u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
T {opening input at the output} 40 2930 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 3000 0 0 {name=l215 lab=bp3y}
C {lab_pin.sym} 20 2970 0 1 {name=l216 lab=ds}
C {lab_pin.sym} 20 3030 0 1 {name=l217 lab=nd}
C {lab_pin.sym} 20 3000 0 1 {name=l218 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 3000 0 0 {name=MDS2 l=0.13u w=10.5u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 3000 0 0 {name=l219 lab=bp4y}
C {lab_pin.sym} 320 2970 0 1 {name=l220 lab=vdd}
C {lab_pin.sym} 320 3030 0 1 {name=l221 lab=ds}
C {lab_pin.sym} 320 3000 0 1 {name=l222 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 3000 0 0 {name=MDH l=0.13u w=0.33u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {holds idle, small to keep its kick off the ramp} 640 2930 0 0 0.2 0.2 {}
C {lab_pin.sym} 580 3000 0 0 {name=l223 lab=bp3y}
C {lab_pin.sym} 620 2970 0 1 {name=l224 lab=nd}
C {lab_pin.sym} 620 3030 0 1 {name=l225 lab=vss}
C {lab_pin.sym} 620 3000 0 1 {name=l226 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 3000 0 0 {name=MDR l=0.13u w=3.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {release, ends the lobe} 940 2930 0 0 0.2 0.2 {}
C {lab_pin.sym} 880 3000 0 0 {name=l227 lab=bp4y}
C {lab_pin.sym} 920 2970 0 1 {name=l228 lab=nd}
C {lab_pin.sym} 920 3030 0 1 {name=l229 lab=vss}
C {lab_pin.sym} 920 3000 0 1 {name=l230 lab=vss}
