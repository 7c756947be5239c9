v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -400 0 0 {name=p1 lab=in}
C {ipin.sym} -600 -360 0 0 {name=p2 lab=iref}
C {ipin.sym} -600 -320 0 0 {name=p3 lab=trim2}
C {ipin.sym} -600 -280 0 0 {name=p4 lab=trim1}
C {ipin.sym} -600 -240 0 0 {name=p5 lab=trim0}
C {opin.sym} -600 -200 0 0 {name=p6 lab=b0}
C {opin.sym} -600 -160 0 0 {name=p7 lab=b1}
C {opin.sym} -600 -120 0 0 {name=p8 lab=b2}
C {opin.sym} -600 -80 0 0 {name=p9 lab=b3}
C {opin.sym} -600 -40 0 0 {name=p10 lab=b4}
C {iopin.sym} -600 0 0 0 {name=p11 lab=vdd}
C {iopin.sym} -600 40 0 0 {name=p12 lab=vss}
C {sg13g2_pr/rsil.sym} 0 0 0 0 {name=Rfilter w=0.5e-6 l=18e-6 model=rsil body=vss spiceprefix=X b=3 m=1}
T {1k, filters bias noise with Cvbn} 30 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=iref}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=vbn}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 0 0 0 {name=MNdiode l=0.2u w=0.95u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {1/17 of a stage at code 100} 270 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 260 -30 0 1 {name=l3 lab=iref}
C {lab_pin.sym} 220 0 0 0 {name=l4 lab=vbn}
C {lab_pin.sym} 260 30 0 1 {name=l5 lab=vss}
C {lab_pin.sym} 260 0 0 1 {name=l6 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 0 0 0 {name=MNmirror l=0.2u w=0.44u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {half the reference into vbp} 510 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 500 -30 0 1 {name=l7 lab=vbp}
C {lab_pin.sym} 460 0 0 0 {name=l8 lab=vbn}
C {lab_pin.sym} 500 30 0 1 {name=l9 lab=vss}
C {lab_pin.sym} 500 0 0 1 {name=l10 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 0 0 0 {name=MPdiode l=0.2u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {1/33 of a stage at code 100} 750 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 740 -30 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 700 0 0 0 {name=l12 lab=vbp}
C {lab_pin.sym} 740 30 0 1 {name=l13 lab=vbp}
C {lab_pin.sym} 740 0 0 1 {name=l14 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 960 0 0 0 {name=Cvbn model=cap_cmim w=37e-6 l=37e-6 m=1 spiceprefix=X}
T {2 pF, common bias noise} 990 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 960 -30 0 0 {name=l15 lab=vbn}
C {lab_pin.sym} 960 30 0 0 {name=l16 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1200 0 0 0 {name=Cvbp model=cap_cmim w=37e-6 l=37e-6 m=1 spiceprefix=X}
T {2 pF, referred to vdd} 1230 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 1200 -30 0 0 {name=l17 lab=vbp}
C {lab_pin.sym} 1200 30 0 0 {name=l18 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 0 0 0 {name=MPinv0 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {static, small} 1470 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 1460 -30 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 1420 0 0 0 {name=l20 lab=trim0}
C {lab_pin.sym} 1460 30 0 1 {name=l21 lab=trim0_b}
C {lab_pin.sym} 1460 0 0 1 {name=l22 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 0 0 0 {name=MNinv0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 -30 0 1 {name=l23 lab=trim0_b}
C {lab_pin.sym} 1660 0 0 0 {name=l24 lab=trim0}
C {lab_pin.sym} 1700 30 0 1 {name=l25 lab=vss}
C {lab_pin.sym} 1700 0 0 1 {name=l26 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 240 0 0 {name=MNpassn0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 210 0 1 {name=l27 lab=vbn}
C {lab_pin.sym} -20 240 0 0 {name=l28 lab=trim0}
C {lab_pin.sym} 20 270 0 1 {name=l29 lab=gn0}
C {lab_pin.sym} 20 240 0 1 {name=l30 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 240 0 0 {name=MPpassn0 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 260 210 0 1 {name=l31 lab=vbn}
C {lab_pin.sym} 220 240 0 0 {name=l32 lab=trim0_b}
C {lab_pin.sym} 260 270 0 1 {name=l33 lab=gn0}
C {lab_pin.sym} 260 240 0 1 {name=l34 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 240 0 0 {name=MNoffn0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {holds the leg off} 510 170 0 0 0.2 0.2 {}
C {lab_pin.sym} 500 210 0 1 {name=l35 lab=gn0}
C {lab_pin.sym} 460 240 0 0 {name=l36 lab=trim0_b}
C {lab_pin.sym} 500 270 0 1 {name=l37 lab=vss}
C {lab_pin.sym} 500 240 0 1 {name=l38 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 240 0 0 {name=MNpassp0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 210 0 1 {name=l39 lab=vbp}
C {lab_pin.sym} 700 240 0 0 {name=l40 lab=trim0}
C {lab_pin.sym} 740 270 0 1 {name=l41 lab=gp0}
C {lab_pin.sym} 740 240 0 1 {name=l42 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 240 0 0 {name=MPpassp0 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 210 0 1 {name=l43 lab=vbp}
C {lab_pin.sym} 940 240 0 0 {name=l44 lab=trim0_b}
C {lab_pin.sym} 980 270 0 1 {name=l45 lab=gp0}
C {lab_pin.sym} 980 240 0 1 {name=l46 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 240 0 0 {name=MPoffp0 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 210 0 1 {name=l47 lab=vdd}
C {lab_pin.sym} 1180 240 0 0 {name=l48 lab=trim0}
C {lab_pin.sym} 1220 270 0 1 {name=l49 lab=gp0}
C {lab_pin.sym} 1220 240 0 1 {name=l50 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 240 0 0 {name=MPinv1 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 210 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 1420 240 0 0 {name=l52 lab=trim1}
C {lab_pin.sym} 1460 270 0 1 {name=l53 lab=trim1_b}
C {lab_pin.sym} 1460 240 0 1 {name=l54 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 240 0 0 {name=MNinv1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 210 0 1 {name=l55 lab=trim1_b}
C {lab_pin.sym} 1660 240 0 0 {name=l56 lab=trim1}
C {lab_pin.sym} 1700 270 0 1 {name=l57 lab=vss}
C {lab_pin.sym} 1700 240 0 1 {name=l58 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 480 0 0 {name=MNpassn1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 450 0 1 {name=l59 lab=vbn}
C {lab_pin.sym} -20 480 0 0 {name=l60 lab=trim1}
C {lab_pin.sym} 20 510 0 1 {name=l61 lab=gn1}
C {lab_pin.sym} 20 480 0 1 {name=l62 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 480 0 0 {name=MPpassn1 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 260 450 0 1 {name=l63 lab=vbn}
C {lab_pin.sym} 220 480 0 0 {name=l64 lab=trim1_b}
C {lab_pin.sym} 260 510 0 1 {name=l65 lab=gn1}
C {lab_pin.sym} 260 480 0 1 {name=l66 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 480 0 0 {name=MNoffn1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {holds the leg off} 510 410 0 0 0.2 0.2 {}
C {lab_pin.sym} 500 450 0 1 {name=l67 lab=gn1}
C {lab_pin.sym} 460 480 0 0 {name=l68 lab=trim1_b}
C {lab_pin.sym} 500 510 0 1 {name=l69 lab=vss}
C {lab_pin.sym} 500 480 0 1 {name=l70 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 480 0 0 {name=MNpassp1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 450 0 1 {name=l71 lab=vbp}
C {lab_pin.sym} 700 480 0 0 {name=l72 lab=trim1}
C {lab_pin.sym} 740 510 0 1 {name=l73 lab=gp1}
C {lab_pin.sym} 740 480 0 1 {name=l74 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 480 0 0 {name=MPpassp1 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 450 0 1 {name=l75 lab=vbp}
C {lab_pin.sym} 940 480 0 0 {name=l76 lab=trim1_b}
C {lab_pin.sym} 980 510 0 1 {name=l77 lab=gp1}
C {lab_pin.sym} 980 480 0 1 {name=l78 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 480 0 0 {name=MPoffp1 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 450 0 1 {name=l79 lab=vdd}
C {lab_pin.sym} 1180 480 0 0 {name=l80 lab=trim1}
C {lab_pin.sym} 1220 510 0 1 {name=l81 lab=gp1}
C {lab_pin.sym} 1220 480 0 1 {name=l82 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 480 0 0 {name=MPinv2 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 450 0 1 {name=l83 lab=vdd}
C {lab_pin.sym} 1420 480 0 0 {name=l84 lab=trim2}
C {lab_pin.sym} 1460 510 0 1 {name=l85 lab=trim2_b}
C {lab_pin.sym} 1460 480 0 1 {name=l86 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 480 0 0 {name=MNinv2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 450 0 1 {name=l87 lab=trim2_b}
C {lab_pin.sym} 1660 480 0 0 {name=l88 lab=trim2}
C {lab_pin.sym} 1700 510 0 1 {name=l89 lab=vss}
C {lab_pin.sym} 1700 480 0 1 {name=l90 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 720 0 0 {name=MNpassn2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 690 0 1 {name=l91 lab=vbn}
C {lab_pin.sym} -20 720 0 0 {name=l92 lab=trim2}
C {lab_pin.sym} 20 750 0 1 {name=l93 lab=gn2}
C {lab_pin.sym} 20 720 0 1 {name=l94 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 720 0 0 {name=MPpassn2 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 260 690 0 1 {name=l95 lab=vbn}
C {lab_pin.sym} 220 720 0 0 {name=l96 lab=trim2_b}
C {lab_pin.sym} 260 750 0 1 {name=l97 lab=gn2}
C {lab_pin.sym} 260 720 0 1 {name=l98 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 720 0 0 {name=MNoffn2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {holds the leg off} 510 650 0 0 0.2 0.2 {}
C {lab_pin.sym} 500 690 0 1 {name=l99 lab=gn2}
C {lab_pin.sym} 460 720 0 0 {name=l100 lab=trim2_b}
C {lab_pin.sym} 500 750 0 1 {name=l101 lab=vss}
C {lab_pin.sym} 500 720 0 1 {name=l102 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 720 0 0 {name=MNpassp2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 690 0 1 {name=l103 lab=vbp}
C {lab_pin.sym} 700 720 0 0 {name=l104 lab=trim2}
C {lab_pin.sym} 740 750 0 1 {name=l105 lab=gp2}
C {lab_pin.sym} 740 720 0 1 {name=l106 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 720 0 0 {name=MPpassp2 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 690 0 1 {name=l107 lab=vbp}
C {lab_pin.sym} 940 720 0 0 {name=l108 lab=trim2_b}
C {lab_pin.sym} 980 750 0 1 {name=l109 lab=gp2}
C {lab_pin.sym} 980 720 0 1 {name=l110 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 720 0 0 {name=MPoffp2 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 690 0 1 {name=l111 lab=vdd}
C {lab_pin.sym} 1180 720 0 0 {name=l112 lab=trim2}
C {lab_pin.sym} 1220 750 0 1 {name=l113 lab=gp2}
C {lab_pin.sym} 1220 720 0 1 {name=l114 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 720 0 0 {name=MPbase0 l=0.2u w=28.6u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
T {base 20 units, legs 1:2:4, near 3% of tau a unit} 1470 650 0 0 0.2 0.2 {}
C {lab_pin.sym} 1460 690 0 1 {name=l115 lab=vdd}
C {lab_pin.sym} 1420 720 0 0 {name=l116 lab=vbp}
C {lab_pin.sym} 1460 750 0 1 {name=l117 lab=xp0}
C {lab_pin.sym} 1460 720 0 1 {name=l118 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 720 0 0 {name=MPleg0_0 l=0.2u w=1.43u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 690 0 1 {name=l119 lab=vdd}
C {lab_pin.sym} 1660 720 0 0 {name=l120 lab=gp0}
C {lab_pin.sym} 1700 750 0 1 {name=l121 lab=xp0}
C {lab_pin.sym} 1700 720 0 1 {name=l122 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 960 0 0 {name=MPleg1_0 l=0.2u w=2.86u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 930 0 1 {name=l123 lab=vdd}
C {lab_pin.sym} -20 960 0 0 {name=l124 lab=gp1}
C {lab_pin.sym} 20 990 0 1 {name=l125 lab=xp0}
C {lab_pin.sym} 20 960 0 1 {name=l126 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 960 0 0 {name=MPleg2_0 l=0.2u w=5.72u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 260 930 0 1 {name=l127 lab=vdd}
C {lab_pin.sym} 220 960 0 0 {name=l128 lab=gp2}
C {lab_pin.sym} 260 990 0 1 {name=l129 lab=xp0}
C {lab_pin.sym} 260 960 0 1 {name=l130 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 960 0 0 {name=MPswitch0 l=0.13u w=8.0u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
T {wide, so the starving device sets the current} 510 890 0 0 0.2 0.2 {}
C {lab_pin.sym} 500 930 0 1 {name=l131 lab=xp0}
C {lab_pin.sym} 460 960 0 0 {name=l132 lab=in}
C {lab_pin.sym} 500 990 0 1 {name=l133 lab=n0}
C {lab_pin.sym} 500 960 0 1 {name=l134 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 960 0 0 {name=MNswitch0 l=0.13u w=4.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 930 0 1 {name=l135 lab=n0}
C {lab_pin.sym} 700 960 0 0 {name=l136 lab=in}
C {lab_pin.sym} 740 990 0 1 {name=l137 lab=xn0}
C {lab_pin.sym} 740 960 0 1 {name=l138 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 960 0 0 {name=MNleg0_0 l=0.2u w=0.57u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 930 0 1 {name=l139 lab=xn0}
C {lab_pin.sym} 940 960 0 0 {name=l140 lab=gn0}
C {lab_pin.sym} 980 990 0 1 {name=l141 lab=vss}
C {lab_pin.sym} 980 960 0 1 {name=l142 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 960 0 0 {name=MNleg1_0 l=0.2u w=1.14u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 930 0 1 {name=l143 lab=xn0}
C {lab_pin.sym} 1180 960 0 0 {name=l144 lab=gn1}
C {lab_pin.sym} 1220 990 0 1 {name=l145 lab=vss}
C {lab_pin.sym} 1220 960 0 1 {name=l146 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 960 0 0 {name=MNleg2_0 l=0.2u w=2.28u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 930 0 1 {name=l147 lab=xn0}
C {lab_pin.sym} 1420 960 0 0 {name=l148 lab=gn2}
C {lab_pin.sym} 1460 990 0 1 {name=l149 lab=vss}
C {lab_pin.sym} 1460 960 0 1 {name=l150 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 960 0 0 {name=MNbase0 l=0.2u w=11.4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 930 0 1 {name=l151 lab=xn0}
C {lab_pin.sym} 1660 960 0 0 {name=l152 lab=vbn}
C {lab_pin.sym} 1700 990 0 1 {name=l153 lab=vss}
C {lab_pin.sym} 1700 960 0 1 {name=l154 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 1200 0 0 {name=Cnode0 model=cap_cmim w=2.0e-6 l=2.0e-6 m=1 spiceprefix=X}
T {brings the node to about 33 fF} 30 1130 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 1170 0 0 {name=l155 lab=n0}
C {lab_pin.sym} 0 1230 0 0 {name=l156 lab=vss}
C {capa.sym} 240 1200 0 0 {name=Cwire0 m=1 value=1.5f}
T {wire, 10 um} 270 1130 0 0 0.2 0.2 {}
C {lab_pin.sym} 240 1170 0 0 {name=l157 lab=n0}
C {lab_pin.sym} 240 1230 0 0 {name=l158 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 1200 0 0 {name=MPtap0 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {tap buffer, same size as its gate load} 510 1130 0 0 0.2 0.2 {}
C {lab_pin.sym} 500 1170 0 1 {name=l159 lab=vdd}
C {lab_pin.sym} 460 1200 0 0 {name=l160 lab=n0}
C {lab_pin.sym} 500 1230 0 1 {name=l161 lab=b0}
C {lab_pin.sym} 500 1200 0 1 {name=l162 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 1200 0 0 {name=MNtap0 l=0.13u w=1.05u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 1170 0 1 {name=l163 lab=b0}
C {lab_pin.sym} 700 1200 0 0 {name=l164 lab=n0}
C {lab_pin.sym} 740 1230 0 1 {name=l165 lab=vss}
C {lab_pin.sym} 740 1200 0 1 {name=l166 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 1200 0 0 {name=MPbase1 l=0.2u w=28.6u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 1170 0 1 {name=l167 lab=vdd}
C {lab_pin.sym} 940 1200 0 0 {name=l168 lab=vbp}
C {lab_pin.sym} 980 1230 0 1 {name=l169 lab=xp1}
C {lab_pin.sym} 980 1200 0 1 {name=l170 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1200 0 0 {name=MPleg0_1 l=0.2u w=1.43u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1170 0 1 {name=l171 lab=vdd}
C {lab_pin.sym} 1180 1200 0 0 {name=l172 lab=gp0}
C {lab_pin.sym} 1220 1230 0 1 {name=l173 lab=xp1}
C {lab_pin.sym} 1220 1200 0 1 {name=l174 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 1200 0 0 {name=MPleg1_1 l=0.2u w=2.86u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 1170 0 1 {name=l175 lab=vdd}
C {lab_pin.sym} 1420 1200 0 0 {name=l176 lab=gp1}
C {lab_pin.sym} 1460 1230 0 1 {name=l177 lab=xp1}
C {lab_pin.sym} 1460 1200 0 1 {name=l178 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 1200 0 0 {name=MPleg2_1 l=0.2u w=5.72u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 1170 0 1 {name=l179 lab=vdd}
C {lab_pin.sym} 1660 1200 0 0 {name=l180 lab=gp2}
C {lab_pin.sym} 1700 1230 0 1 {name=l181 lab=xp1}
C {lab_pin.sym} 1700 1200 0 1 {name=l182 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1440 0 0 {name=MPswitch1 l=0.13u w=8.0u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1410 0 1 {name=l183 lab=xp1}
C {lab_pin.sym} -20 1440 0 0 {name=l184 lab=n0}
C {lab_pin.sym} 20 1470 0 1 {name=l185 lab=n1}
C {lab_pin.sym} 20 1440 0 1 {name=l186 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 1440 0 0 {name=MNswitch1 l=0.13u w=4.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 1410 0 1 {name=l187 lab=n1}
C {lab_pin.sym} 220 1440 0 0 {name=l188 lab=n0}
C {lab_pin.sym} 260 1470 0 1 {name=l189 lab=xn1}
C {lab_pin.sym} 260 1440 0 1 {name=l190 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 1440 0 0 {name=MNleg0_1 l=0.2u w=0.57u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 1410 0 1 {name=l191 lab=xn1}
C {lab_pin.sym} 460 1440 0 0 {name=l192 lab=gn0}
C {lab_pin.sym} 500 1470 0 1 {name=l193 lab=vss}
C {lab_pin.sym} 500 1440 0 1 {name=l194 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 1440 0 0 {name=MNleg1_1 l=0.2u w=1.14u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 1410 0 1 {name=l195 lab=xn1}
C {lab_pin.sym} 700 1440 0 0 {name=l196 lab=gn1}
C {lab_pin.sym} 740 1470 0 1 {name=l197 lab=vss}
C {lab_pin.sym} 740 1440 0 1 {name=l198 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 1440 0 0 {name=MNleg2_1 l=0.2u w=2.28u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 1410 0 1 {name=l199 lab=xn1}
C {lab_pin.sym} 940 1440 0 0 {name=l200 lab=gn2}
C {lab_pin.sym} 980 1470 0 1 {name=l201 lab=vss}
C {lab_pin.sym} 980 1440 0 1 {name=l202 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1440 0 0 {name=MNbase1 l=0.2u w=11.4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1410 0 1 {name=l203 lab=xn1}
C {lab_pin.sym} 1180 1440 0 0 {name=l204 lab=vbn}
C {lab_pin.sym} 1220 1470 0 1 {name=l205 lab=vss}
C {lab_pin.sym} 1220 1440 0 1 {name=l206 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1440 1440 0 0 {name=Cnode1 model=cap_cmim w=2.0e-6 l=2.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1440 1410 0 0 {name=l207 lab=n1}
C {lab_pin.sym} 1440 1470 0 0 {name=l208 lab=vss}
C {capa.sym} 1680 1440 0 0 {name=Cwire1 m=1 value=1.5f}
C {lab_pin.sym} 1680 1410 0 0 {name=l209 lab=n1}
C {lab_pin.sym} 1680 1470 0 0 {name=l210 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1680 0 0 {name=MPtap1 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1650 0 1 {name=l211 lab=vdd}
C {lab_pin.sym} -20 1680 0 0 {name=l212 lab=n1}
C {lab_pin.sym} 20 1710 0 1 {name=l213 lab=b1}
C {lab_pin.sym} 20 1680 0 1 {name=l214 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 1680 0 0 {name=MNtap1 l=0.13u w=1.05u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 1650 0 1 {name=l215 lab=b1}
C {lab_pin.sym} 220 1680 0 0 {name=l216 lab=n1}
C {lab_pin.sym} 260 1710 0 1 {name=l217 lab=vss}
C {lab_pin.sym} 260 1680 0 1 {name=l218 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 1680 0 0 {name=MPbase2 l=0.2u w=28.6u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 1650 0 1 {name=l219 lab=vdd}
C {lab_pin.sym} 460 1680 0 0 {name=l220 lab=vbp}
C {lab_pin.sym} 500 1710 0 1 {name=l221 lab=xp2}
C {lab_pin.sym} 500 1680 0 1 {name=l222 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 1680 0 0 {name=MPleg0_2 l=0.2u w=1.43u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 1650 0 1 {name=l223 lab=vdd}
C {lab_pin.sym} 700 1680 0 0 {name=l224 lab=gp0}
C {lab_pin.sym} 740 1710 0 1 {name=l225 lab=xp2}
C {lab_pin.sym} 740 1680 0 1 {name=l226 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 1680 0 0 {name=MPleg1_2 l=0.2u w=2.86u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 1650 0 1 {name=l227 lab=vdd}
C {lab_pin.sym} 940 1680 0 0 {name=l228 lab=gp1}
C {lab_pin.sym} 980 1710 0 1 {name=l229 lab=xp2}
C {lab_pin.sym} 980 1680 0 1 {name=l230 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1680 0 0 {name=MPleg2_2 l=0.2u w=5.72u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1650 0 1 {name=l231 lab=vdd}
C {lab_pin.sym} 1180 1680 0 0 {name=l232 lab=gp2}
C {lab_pin.sym} 1220 1710 0 1 {name=l233 lab=xp2}
C {lab_pin.sym} 1220 1680 0 1 {name=l234 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 1680 0 0 {name=MPswitch2 l=0.13u w=8.0u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 1650 0 1 {name=l235 lab=xp2}
C {lab_pin.sym} 1420 1680 0 0 {name=l236 lab=n1}
C {lab_pin.sym} 1460 1710 0 1 {name=l237 lab=n2}
C {lab_pin.sym} 1460 1680 0 1 {name=l238 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 1680 0 0 {name=MNswitch2 l=0.13u w=4.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 1650 0 1 {name=l239 lab=n2}
C {lab_pin.sym} 1660 1680 0 0 {name=l240 lab=n1}
C {lab_pin.sym} 1700 1710 0 1 {name=l241 lab=xn2}
C {lab_pin.sym} 1700 1680 0 1 {name=l242 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1920 0 0 {name=MNleg0_2 l=0.2u w=0.57u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1890 0 1 {name=l243 lab=xn2}
C {lab_pin.sym} -20 1920 0 0 {name=l244 lab=gn0}
C {lab_pin.sym} 20 1950 0 1 {name=l245 lab=vss}
C {lab_pin.sym} 20 1920 0 1 {name=l246 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 1920 0 0 {name=MNleg1_2 l=0.2u w=1.14u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 1890 0 1 {name=l247 lab=xn2}
C {lab_pin.sym} 220 1920 0 0 {name=l248 lab=gn1}
C {lab_pin.sym} 260 1950 0 1 {name=l249 lab=vss}
C {lab_pin.sym} 260 1920 0 1 {name=l250 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 1920 0 0 {name=MNleg2_2 l=0.2u w=2.28u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 1890 0 1 {name=l251 lab=xn2}
C {lab_pin.sym} 460 1920 0 0 {name=l252 lab=gn2}
C {lab_pin.sym} 500 1950 0 1 {name=l253 lab=vss}
C {lab_pin.sym} 500 1920 0 1 {name=l254 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 1920 0 0 {name=MNbase2 l=0.2u w=11.4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 1890 0 1 {name=l255 lab=xn2}
C {lab_pin.sym} 700 1920 0 0 {name=l256 lab=vbn}
C {lab_pin.sym} 740 1950 0 1 {name=l257 lab=vss}
C {lab_pin.sym} 740 1920 0 1 {name=l258 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 960 1920 0 0 {name=Cnode2 model=cap_cmim w=2.0e-6 l=2.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 960 1890 0 0 {name=l259 lab=n2}
C {lab_pin.sym} 960 1950 0 0 {name=l260 lab=vss}
C {capa.sym} 1200 1920 0 0 {name=Cwire2 m=1 value=1.5f}
C {lab_pin.sym} 1200 1890 0 0 {name=l261 lab=n2}
C {lab_pin.sym} 1200 1950 0 0 {name=l262 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 1920 0 0 {name=MPtap2 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 1890 0 1 {name=l263 lab=vdd}
C {lab_pin.sym} 1420 1920 0 0 {name=l264 lab=n2}
C {lab_pin.sym} 1460 1950 0 1 {name=l265 lab=b2}
C {lab_pin.sym} 1460 1920 0 1 {name=l266 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 1920 0 0 {name=MNtap2 l=0.13u w=1.05u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 1890 0 1 {name=l267 lab=b2}
C {lab_pin.sym} 1660 1920 0 0 {name=l268 lab=n2}
C {lab_pin.sym} 1700 1950 0 1 {name=l269 lab=vss}
C {lab_pin.sym} 1700 1920 0 1 {name=l270 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2160 0 0 {name=MPbase3 l=0.2u w=28.6u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2130 0 1 {name=l271 lab=vdd}
C {lab_pin.sym} -20 2160 0 0 {name=l272 lab=vbp}
C {lab_pin.sym} 20 2190 0 1 {name=l273 lab=xp3}
C {lab_pin.sym} 20 2160 0 1 {name=l274 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 2160 0 0 {name=MPleg0_3 l=0.2u w=1.43u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 260 2130 0 1 {name=l275 lab=vdd}
C {lab_pin.sym} 220 2160 0 0 {name=l276 lab=gp0}
C {lab_pin.sym} 260 2190 0 1 {name=l277 lab=xp3}
C {lab_pin.sym} 260 2160 0 1 {name=l278 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 2160 0 0 {name=MPleg1_3 l=0.2u w=2.86u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 2130 0 1 {name=l279 lab=vdd}
C {lab_pin.sym} 460 2160 0 0 {name=l280 lab=gp1}
C {lab_pin.sym} 500 2190 0 1 {name=l281 lab=xp3}
C {lab_pin.sym} 500 2160 0 1 {name=l282 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 2160 0 0 {name=MPleg2_3 l=0.2u w=5.72u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 2130 0 1 {name=l283 lab=vdd}
C {lab_pin.sym} 700 2160 0 0 {name=l284 lab=gp2}
C {lab_pin.sym} 740 2190 0 1 {name=l285 lab=xp3}
C {lab_pin.sym} 740 2160 0 1 {name=l286 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 2160 0 0 {name=MPswitch3 l=0.13u w=8.0u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 2130 0 1 {name=l287 lab=xp3}
C {lab_pin.sym} 940 2160 0 0 {name=l288 lab=n2}
C {lab_pin.sym} 980 2190 0 1 {name=l289 lab=n3}
C {lab_pin.sym} 980 2160 0 1 {name=l290 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2160 0 0 {name=MNswitch3 l=0.13u w=4.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 2130 0 1 {name=l291 lab=n3}
C {lab_pin.sym} 1180 2160 0 0 {name=l292 lab=n2}
C {lab_pin.sym} 1220 2190 0 1 {name=l293 lab=xn3}
C {lab_pin.sym} 1220 2160 0 1 {name=l294 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 2160 0 0 {name=MNleg0_3 l=0.2u w=0.57u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 2130 0 1 {name=l295 lab=xn3}
C {lab_pin.sym} 1420 2160 0 0 {name=l296 lab=gn0}
C {lab_pin.sym} 1460 2190 0 1 {name=l297 lab=vss}
C {lab_pin.sym} 1460 2160 0 1 {name=l298 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 2160 0 0 {name=MNleg1_3 l=0.2u w=1.14u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 2130 0 1 {name=l299 lab=xn3}
C {lab_pin.sym} 1660 2160 0 0 {name=l300 lab=gn1}
C {lab_pin.sym} 1700 2190 0 1 {name=l301 lab=vss}
C {lab_pin.sym} 1700 2160 0 1 {name=l302 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2400 0 0 {name=MNleg2_3 l=0.2u w=2.28u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2370 0 1 {name=l303 lab=xn3}
C {lab_pin.sym} -20 2400 0 0 {name=l304 lab=gn2}
C {lab_pin.sym} 20 2430 0 1 {name=l305 lab=vss}
C {lab_pin.sym} 20 2400 0 1 {name=l306 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 2400 0 0 {name=MNbase3 l=0.2u w=11.4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 2370 0 1 {name=l307 lab=xn3}
C {lab_pin.sym} 220 2400 0 0 {name=l308 lab=vbn}
C {lab_pin.sym} 260 2430 0 1 {name=l309 lab=vss}
C {lab_pin.sym} 260 2400 0 1 {name=l310 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 480 2400 0 0 {name=Cnode3 model=cap_cmim w=2.0e-6 l=2.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 480 2370 0 0 {name=l311 lab=n3}
C {lab_pin.sym} 480 2430 0 0 {name=l312 lab=vss}
C {capa.sym} 720 2400 0 0 {name=Cwire3 m=1 value=1.5f}
C {lab_pin.sym} 720 2370 0 0 {name=l313 lab=n3}
C {lab_pin.sym} 720 2430 0 0 {name=l314 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 2400 0 0 {name=MPtap3 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 2370 0 1 {name=l315 lab=vdd}
C {lab_pin.sym} 940 2400 0 0 {name=l316 lab=n3}
C {lab_pin.sym} 980 2430 0 1 {name=l317 lab=b3}
C {lab_pin.sym} 980 2400 0 1 {name=l318 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2400 0 0 {name=MNtap3 l=0.13u w=1.05u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 2370 0 1 {name=l319 lab=b3}
C {lab_pin.sym} 1180 2400 0 0 {name=l320 lab=n3}
C {lab_pin.sym} 1220 2430 0 1 {name=l321 lab=vss}
C {lab_pin.sym} 1220 2400 0 1 {name=l322 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 2400 0 0 {name=MPbase4 l=0.2u w=28.6u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 2370 0 1 {name=l323 lab=vdd}
C {lab_pin.sym} 1420 2400 0 0 {name=l324 lab=vbp}
C {lab_pin.sym} 1460 2430 0 1 {name=l325 lab=xp4}
C {lab_pin.sym} 1460 2400 0 1 {name=l326 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 2400 0 0 {name=MPleg0_4 l=0.2u w=1.43u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 2370 0 1 {name=l327 lab=vdd}
C {lab_pin.sym} 1660 2400 0 0 {name=l328 lab=gp0}
C {lab_pin.sym} 1700 2430 0 1 {name=l329 lab=xp4}
C {lab_pin.sym} 1700 2400 0 1 {name=l330 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2640 0 0 {name=MPleg1_4 l=0.2u w=2.86u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2610 0 1 {name=l331 lab=vdd}
C {lab_pin.sym} -20 2640 0 0 {name=l332 lab=gp1}
C {lab_pin.sym} 20 2670 0 1 {name=l333 lab=xp4}
C {lab_pin.sym} 20 2640 0 1 {name=l334 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 2640 0 0 {name=MPleg2_4 l=0.2u w=5.72u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 260 2610 0 1 {name=l335 lab=vdd}
C {lab_pin.sym} 220 2640 0 0 {name=l336 lab=gp2}
C {lab_pin.sym} 260 2670 0 1 {name=l337 lab=xp4}
C {lab_pin.sym} 260 2640 0 1 {name=l338 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 2640 0 0 {name=MPswitch4 l=0.13u w=8.0u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 2610 0 1 {name=l339 lab=xp4}
C {lab_pin.sym} 460 2640 0 0 {name=l340 lab=n3}
C {lab_pin.sym} 500 2670 0 1 {name=l341 lab=n4}
C {lab_pin.sym} 500 2640 0 1 {name=l342 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 2640 0 0 {name=MNswitch4 l=0.13u w=4.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 2610 0 1 {name=l343 lab=n4}
C {lab_pin.sym} 700 2640 0 0 {name=l344 lab=n3}
C {lab_pin.sym} 740 2670 0 1 {name=l345 lab=xn4}
C {lab_pin.sym} 740 2640 0 1 {name=l346 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 2640 0 0 {name=MNleg0_4 l=0.2u w=0.57u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 2610 0 1 {name=l347 lab=xn4}
C {lab_pin.sym} 940 2640 0 0 {name=l348 lab=gn0}
C {lab_pin.sym} 980 2670 0 1 {name=l349 lab=vss}
C {lab_pin.sym} 980 2640 0 1 {name=l350 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2640 0 0 {name=MNleg1_4 l=0.2u w=1.14u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 2610 0 1 {name=l351 lab=xn4}
C {lab_pin.sym} 1180 2640 0 0 {name=l352 lab=gn1}
C {lab_pin.sym} 1220 2670 0 1 {name=l353 lab=vss}
C {lab_pin.sym} 1220 2640 0 1 {name=l354 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 2640 0 0 {name=MNleg2_4 l=0.2u w=2.28u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 2610 0 1 {name=l355 lab=xn4}
C {lab_pin.sym} 1420 2640 0 0 {name=l356 lab=gn2}
C {lab_pin.sym} 1460 2670 0 1 {name=l357 lab=vss}
C {lab_pin.sym} 1460 2640 0 1 {name=l358 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 2640 0 0 {name=MNbase4 l=0.2u w=11.4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 2610 0 1 {name=l359 lab=xn4}
C {lab_pin.sym} 1660 2640 0 0 {name=l360 lab=vbn}
C {lab_pin.sym} 1700 2670 0 1 {name=l361 lab=vss}
C {lab_pin.sym} 1700 2640 0 1 {name=l362 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 2880 0 0 {name=Cnode4 model=cap_cmim w=2.0e-6 l=2.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 2850 0 0 {name=l363 lab=n4}
C {lab_pin.sym} 0 2910 0 0 {name=l364 lab=vss}
C {capa.sym} 240 2880 0 0 {name=Cwire4 m=1 value=1.5f}
C {lab_pin.sym} 240 2850 0 0 {name=l365 lab=n4}
C {lab_pin.sym} 240 2910 0 0 {name=l366 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 2880 0 0 {name=MPtap4 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 2850 0 1 {name=l367 lab=vdd}
C {lab_pin.sym} 460 2880 0 0 {name=l368 lab=n4}
C {lab_pin.sym} 500 2910 0 1 {name=l369 lab=b4}
C {lab_pin.sym} 500 2880 0 1 {name=l370 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 2880 0 0 {name=MNtap4 l=0.13u w=1.05u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 2850 0 1 {name=l371 lab=b4}
C {lab_pin.sym} 700 2880 0 0 {name=l372 lab=n4}
C {lab_pin.sym} 740 2910 0 1 {name=l373 lab=vss}
C {lab_pin.sym} 740 2880 0 1 {name=l374 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 2880 0 0 {name=MPdummybase l=0.2u w=28.6u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
T {s5 replica, so n4 sees a real stage input} 990 2810 0 0 0.2 0.2 {}
C {lab_pin.sym} 980 2850 0 1 {name=l375 lab=vdd}
C {lab_pin.sym} 940 2880 0 0 {name=l376 lab=vbp}
C {lab_pin.sym} 980 2910 0 1 {name=l377 lab=xp5}
C {lab_pin.sym} 980 2880 0 1 {name=l378 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 2880 0 0 {name=MPdummy l=0.13u w=8.0u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 2850 0 1 {name=l379 lab=xp5}
C {lab_pin.sym} 1180 2880 0 0 {name=l380 lab=n4}
C {lab_pin.sym} 1220 2910 0 1 {name=l381 lab=n5}
C {lab_pin.sym} 1220 2880 0 1 {name=l382 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 2880 0 0 {name=MNdummy l=0.13u w=4.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 2850 0 1 {name=l383 lab=n5}
C {lab_pin.sym} 1420 2880 0 0 {name=l384 lab=n4}
C {lab_pin.sym} 1460 2910 0 1 {name=l385 lab=xn5}
C {lab_pin.sym} 1460 2880 0 1 {name=l386 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 2880 0 0 {name=MNdummybase l=0.2u w=11.4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 2850 0 1 {name=l387 lab=xn5}
C {lab_pin.sym} 1660 2880 0 0 {name=l388 lab=vbn}
C {lab_pin.sym} 1700 2910 0 1 {name=l389 lab=vss}
C {lab_pin.sym} 1700 2880 0 1 {name=l390 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 3120 0 0 {name=Cdummy model=cap_cmim w=3.5e-6 l=3.5e-6 m=1 spiceprefix=X}
T {stands in for the s6 and tap gates} 30 3050 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 3090 0 0 {name=l391 lab=n5}
C {lab_pin.sym} 0 3150 0 0 {name=l392 lab=vss}
