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
T {1k, filters the diode noise with Cvbn} 30 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=iref}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=vbn}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 0 0 0 {name=MNdiode0 l=0.5u w=18.4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {unit of the starving devices, stacked for area} 270 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 260 -30 0 1 {name=l3 lab=iref}
C {lab_pin.sym} 220 0 0 0 {name=l4 lab=vbn}
C {lab_pin.sym} 260 30 0 1 {name=l5 lab=mndiode1}
C {lab_pin.sym} 260 0 0 1 {name=l6 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 0 0 0 {name=MNdiode1 l=0.5u w=18.4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 -30 0 1 {name=l7 lab=mndiode1}
C {lab_pin.sym} 460 0 0 0 {name=l8 lab=vbn}
C {lab_pin.sym} 500 30 0 1 {name=l9 lab=mndiode2}
C {lab_pin.sym} 500 0 0 1 {name=l10 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 0 0 0 {name=MNdiode2 l=0.5u w=18.4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 -30 0 1 {name=l11 lab=mndiode2}
C {lab_pin.sym} 700 0 0 0 {name=l12 lab=vbn}
C {lab_pin.sym} 740 30 0 1 {name=l13 lab=mndiode3}
C {lab_pin.sym} 740 0 0 1 {name=l14 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 0 0 0 {name=MNdiode3 l=0.5u w=18.4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 -30 0 1 {name=l15 lab=mndiode3}
C {lab_pin.sym} 940 0 0 0 {name=l16 lab=vbn}
C {lab_pin.sym} 980 30 0 1 {name=l17 lab=mndiode4}
C {lab_pin.sym} 980 0 0 1 {name=l18 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MNdiode4 l=0.5u w=18.4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l19 lab=mndiode4}
C {lab_pin.sym} 1180 0 0 0 {name=l20 lab=vbn}
C {lab_pin.sym} 1220 30 0 1 {name=l21 lab=mndiode5}
C {lab_pin.sym} 1220 0 0 1 {name=l22 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 0 0 0 {name=MNdiode5 l=0.5u w=18.4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 -30 0 1 {name=l23 lab=mndiode5}
C {lab_pin.sym} 1420 0 0 0 {name=l24 lab=vbn}
C {lab_pin.sym} 1460 30 0 1 {name=l25 lab=mndiode6}
C {lab_pin.sym} 1460 0 0 1 {name=l26 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 0 0 0 {name=MNdiode6 l=0.5u w=18.4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 -30 0 1 {name=l27 lab=mndiode6}
C {lab_pin.sym} 1660 0 0 0 {name=l28 lab=vbn}
C {lab_pin.sym} 1700 30 0 1 {name=l29 lab=mndiode7}
C {lab_pin.sym} 1700 0 0 1 {name=l30 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 240 0 0 {name=MNdiode7 l=0.5u w=18.4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 210 0 1 {name=l31 lab=mndiode7}
C {lab_pin.sym} -20 240 0 0 {name=l32 lab=vbn}
C {lab_pin.sym} 20 270 0 1 {name=l33 lab=mndiode8}
C {lab_pin.sym} 20 240 0 1 {name=l34 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 240 0 0 {name=MNdiode8 l=0.5u w=18.4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 210 0 1 {name=l35 lab=mndiode8}
C {lab_pin.sym} 220 240 0 0 {name=l36 lab=vbn}
C {lab_pin.sym} 260 270 0 1 {name=l37 lab=mndiode9}
C {lab_pin.sym} 260 240 0 1 {name=l38 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 240 0 0 {name=MNdiode9 l=0.5u w=18.4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 210 0 1 {name=l39 lab=mndiode9}
C {lab_pin.sym} 460 240 0 0 {name=l40 lab=vbn}
C {lab_pin.sym} 500 270 0 1 {name=l41 lab=mndiode10}
C {lab_pin.sym} 500 240 0 1 {name=l42 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 240 0 0 {name=MNdiode10 l=0.5u w=18.4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 210 0 1 {name=l43 lab=mndiode10}
C {lab_pin.sym} 700 240 0 0 {name=l44 lab=vbn}
C {lab_pin.sym} 740 270 0 1 {name=l45 lab=mndiode11}
C {lab_pin.sym} 740 240 0 1 {name=l46 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 240 0 0 {name=MNdiode11 l=0.5u w=18.4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 210 0 1 {name=l47 lab=mndiode11}
C {lab_pin.sym} 940 240 0 0 {name=l48 lab=vbn}
C {lab_pin.sym} 980 270 0 1 {name=l49 lab=mndiode12}
C {lab_pin.sym} 980 240 0 1 {name=l50 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 240 0 0 {name=MNdiode12 l=0.5u w=18.4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 210 0 1 {name=l51 lab=mndiode12}
C {lab_pin.sym} 1180 240 0 0 {name=l52 lab=vbn}
C {lab_pin.sym} 1220 270 0 1 {name=l53 lab=mndiode13}
C {lab_pin.sym} 1220 240 0 1 {name=l54 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 240 0 0 {name=MNdiode13 l=0.5u w=18.4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 210 0 1 {name=l55 lab=mndiode13}
C {lab_pin.sym} 1420 240 0 0 {name=l56 lab=vbn}
C {lab_pin.sym} 1460 270 0 1 {name=l57 lab=mndiode14}
C {lab_pin.sym} 1460 240 0 1 {name=l58 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 240 0 0 {name=MNdiode14 l=0.5u w=18.4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 210 0 1 {name=l59 lab=mndiode14}
C {lab_pin.sym} 1660 240 0 0 {name=l60 lab=vbn}
C {lab_pin.sym} 1700 270 0 1 {name=l61 lab=mndiode15}
C {lab_pin.sym} 1700 240 0 1 {name=l62 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 480 0 0 {name=MNdiode15 l=0.5u w=18.4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 450 0 1 {name=l63 lab=mndiode15}
C {lab_pin.sym} -20 480 0 0 {name=l64 lab=vbn}
C {lab_pin.sym} 20 510 0 1 {name=l65 lab=vss}
C {lab_pin.sym} 20 480 0 1 {name=l66 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 480 0 0 {name=MNmirror0 l=0.5u w=18.4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {same as the diode, so iref again} 270 410 0 0 0.2 0.2 {}
C {lab_pin.sym} 260 450 0 1 {name=l67 lab=vbp}
C {lab_pin.sym} 220 480 0 0 {name=l68 lab=vbn}
C {lab_pin.sym} 260 510 0 1 {name=l69 lab=mnmirror1}
C {lab_pin.sym} 260 480 0 1 {name=l70 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 480 0 0 {name=MNmirror1 l=0.5u w=18.4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 450 0 1 {name=l71 lab=mnmirror1}
C {lab_pin.sym} 460 480 0 0 {name=l72 lab=vbn}
C {lab_pin.sym} 500 510 0 1 {name=l73 lab=mnmirror2}
C {lab_pin.sym} 500 480 0 1 {name=l74 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 480 0 0 {name=MNmirror2 l=0.5u w=18.4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 450 0 1 {name=l75 lab=mnmirror2}
C {lab_pin.sym} 700 480 0 0 {name=l76 lab=vbn}
C {lab_pin.sym} 740 510 0 1 {name=l77 lab=mnmirror3}
C {lab_pin.sym} 740 480 0 1 {name=l78 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 480 0 0 {name=MNmirror3 l=0.5u w=18.4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 450 0 1 {name=l79 lab=mnmirror3}
C {lab_pin.sym} 940 480 0 0 {name=l80 lab=vbn}
C {lab_pin.sym} 980 510 0 1 {name=l81 lab=mnmirror4}
C {lab_pin.sym} 980 480 0 1 {name=l82 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 480 0 0 {name=MNmirror4 l=0.5u w=18.4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 450 0 1 {name=l83 lab=mnmirror4}
C {lab_pin.sym} 1180 480 0 0 {name=l84 lab=vbn}
C {lab_pin.sym} 1220 510 0 1 {name=l85 lab=mnmirror5}
C {lab_pin.sym} 1220 480 0 1 {name=l86 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 480 0 0 {name=MNmirror5 l=0.5u w=18.4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 450 0 1 {name=l87 lab=mnmirror5}
C {lab_pin.sym} 1420 480 0 0 {name=l88 lab=vbn}
C {lab_pin.sym} 1460 510 0 1 {name=l89 lab=mnmirror6}
C {lab_pin.sym} 1460 480 0 1 {name=l90 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 480 0 0 {name=MNmirror6 l=0.5u w=18.4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 450 0 1 {name=l91 lab=mnmirror6}
C {lab_pin.sym} 1660 480 0 0 {name=l92 lab=vbn}
C {lab_pin.sym} 1700 510 0 1 {name=l93 lab=mnmirror7}
C {lab_pin.sym} 1700 480 0 1 {name=l94 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 720 0 0 {name=MNmirror7 l=0.5u w=18.4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 690 0 1 {name=l95 lab=mnmirror7}
C {lab_pin.sym} -20 720 0 0 {name=l96 lab=vbn}
C {lab_pin.sym} 20 750 0 1 {name=l97 lab=mnmirror8}
C {lab_pin.sym} 20 720 0 1 {name=l98 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 720 0 0 {name=MNmirror8 l=0.5u w=18.4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 690 0 1 {name=l99 lab=mnmirror8}
C {lab_pin.sym} 220 720 0 0 {name=l100 lab=vbn}
C {lab_pin.sym} 260 750 0 1 {name=l101 lab=mnmirror9}
C {lab_pin.sym} 260 720 0 1 {name=l102 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 720 0 0 {name=MNmirror9 l=0.5u w=18.4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 690 0 1 {name=l103 lab=mnmirror9}
C {lab_pin.sym} 460 720 0 0 {name=l104 lab=vbn}
C {lab_pin.sym} 500 750 0 1 {name=l105 lab=mnmirror10}
C {lab_pin.sym} 500 720 0 1 {name=l106 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 720 0 0 {name=MNmirror10 l=0.5u w=18.4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 690 0 1 {name=l107 lab=mnmirror10}
C {lab_pin.sym} 700 720 0 0 {name=l108 lab=vbn}
C {lab_pin.sym} 740 750 0 1 {name=l109 lab=mnmirror11}
C {lab_pin.sym} 740 720 0 1 {name=l110 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 720 0 0 {name=MNmirror11 l=0.5u w=18.4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 690 0 1 {name=l111 lab=mnmirror11}
C {lab_pin.sym} 940 720 0 0 {name=l112 lab=vbn}
C {lab_pin.sym} 980 750 0 1 {name=l113 lab=mnmirror12}
C {lab_pin.sym} 980 720 0 1 {name=l114 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 720 0 0 {name=MNmirror12 l=0.5u w=18.4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 690 0 1 {name=l115 lab=mnmirror12}
C {lab_pin.sym} 1180 720 0 0 {name=l116 lab=vbn}
C {lab_pin.sym} 1220 750 0 1 {name=l117 lab=mnmirror13}
C {lab_pin.sym} 1220 720 0 1 {name=l118 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 720 0 0 {name=MNmirror13 l=0.5u w=18.4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 690 0 1 {name=l119 lab=mnmirror13}
C {lab_pin.sym} 1420 720 0 0 {name=l120 lab=vbn}
C {lab_pin.sym} 1460 750 0 1 {name=l121 lab=mnmirror14}
C {lab_pin.sym} 1460 720 0 1 {name=l122 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 720 0 0 {name=MNmirror14 l=0.5u w=18.4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 690 0 1 {name=l123 lab=mnmirror14}
C {lab_pin.sym} 1660 720 0 0 {name=l124 lab=vbn}
C {lab_pin.sym} 1700 750 0 1 {name=l125 lab=mnmirror15}
C {lab_pin.sym} 1700 720 0 1 {name=l126 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 960 0 0 {name=MNmirror15 l=0.5u w=18.4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 930 0 1 {name=l127 lab=mnmirror15}
C {lab_pin.sym} -20 960 0 0 {name=l128 lab=vbn}
C {lab_pin.sym} 20 990 0 1 {name=l129 lab=vss}
C {lab_pin.sym} 20 960 0 1 {name=l130 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 960 0 0 {name=MPdiode0 l=0.5u w=23u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
T {stacked unit for area} 270 890 0 0 0.2 0.2 {}
C {lab_pin.sym} 260 930 0 1 {name=l131 lab=mpdiode1}
C {lab_pin.sym} 220 960 0 0 {name=l132 lab=vbp}
C {lab_pin.sym} 260 990 0 1 {name=l133 lab=vbp}
C {lab_pin.sym} 260 960 0 1 {name=l134 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 960 0 0 {name=MPdiode1 l=0.5u w=23u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 930 0 1 {name=l135 lab=mpdiode2}
C {lab_pin.sym} 460 960 0 0 {name=l136 lab=vbp}
C {lab_pin.sym} 500 990 0 1 {name=l137 lab=mpdiode1}
C {lab_pin.sym} 500 960 0 1 {name=l138 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 960 0 0 {name=MPdiode2 l=0.5u w=23u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 930 0 1 {name=l139 lab=mpdiode3}
C {lab_pin.sym} 700 960 0 0 {name=l140 lab=vbp}
C {lab_pin.sym} 740 990 0 1 {name=l141 lab=mpdiode2}
C {lab_pin.sym} 740 960 0 1 {name=l142 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 960 0 0 {name=MPdiode3 l=0.5u w=23u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 930 0 1 {name=l143 lab=mpdiode4}
C {lab_pin.sym} 940 960 0 0 {name=l144 lab=vbp}
C {lab_pin.sym} 980 990 0 1 {name=l145 lab=mpdiode3}
C {lab_pin.sym} 980 960 0 1 {name=l146 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 960 0 0 {name=MPdiode4 l=0.5u w=23u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 930 0 1 {name=l147 lab=mpdiode5}
C {lab_pin.sym} 1180 960 0 0 {name=l148 lab=vbp}
C {lab_pin.sym} 1220 990 0 1 {name=l149 lab=mpdiode4}
C {lab_pin.sym} 1220 960 0 1 {name=l150 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 960 0 0 {name=MPdiode5 l=0.5u w=23u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 930 0 1 {name=l151 lab=mpdiode6}
C {lab_pin.sym} 1420 960 0 0 {name=l152 lab=vbp}
C {lab_pin.sym} 1460 990 0 1 {name=l153 lab=mpdiode5}
C {lab_pin.sym} 1460 960 0 1 {name=l154 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 960 0 0 {name=MPdiode6 l=0.5u w=23u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 930 0 1 {name=l155 lab=mpdiode7}
C {lab_pin.sym} 1660 960 0 0 {name=l156 lab=vbp}
C {lab_pin.sym} 1700 990 0 1 {name=l157 lab=mpdiode6}
C {lab_pin.sym} 1700 960 0 1 {name=l158 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=MPdiode7 l=0.5u w=23u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l159 lab=vdd}
C {lab_pin.sym} -20 1200 0 0 {name=l160 lab=vbp}
C {lab_pin.sym} 20 1230 0 1 {name=l161 lab=mpdiode7}
C {lab_pin.sym} 20 1200 0 1 {name=l162 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 240 1200 0 0 {name=Cvbn model=cap_cmim w=37e-6 l=37e-6 m=1 spiceprefix=X}
T {2 pF, common bias noise} 270 1130 0 0 0.2 0.2 {}
C {lab_pin.sym} 240 1170 0 0 {name=l163 lab=vbn}
C {lab_pin.sym} 240 1230 0 0 {name=l164 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 480 1200 0 0 {name=Cvbp model=cap_cmim w=37e-6 l=37e-6 m=1 spiceprefix=X}
T {2 pF, referred to vdd} 510 1130 0 0 0.2 0.2 {}
C {lab_pin.sym} 480 1170 0 0 {name=l165 lab=vbp}
C {lab_pin.sym} 480 1230 0 0 {name=l166 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 1200 0 0 {name=MPinv0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {static, small} 750 1130 0 0 0.2 0.2 {}
C {lab_pin.sym} 740 1170 0 1 {name=l167 lab=vdd}
C {lab_pin.sym} 700 1200 0 0 {name=l168 lab=trim0}
C {lab_pin.sym} 740 1230 0 1 {name=l169 lab=trim0_b}
C {lab_pin.sym} 740 1200 0 1 {name=l170 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 1200 0 0 {name=MNinv0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 1170 0 1 {name=l171 lab=trim0_b}
C {lab_pin.sym} 940 1200 0 0 {name=l172 lab=trim0}
C {lab_pin.sym} 980 1230 0 1 {name=l173 lab=vss}
C {lab_pin.sym} 980 1200 0 1 {name=l174 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1200 0 0 {name=MNpassn0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1170 0 1 {name=l175 lab=vbn}
C {lab_pin.sym} 1180 1200 0 0 {name=l176 lab=trim0}
C {lab_pin.sym} 1220 1230 0 1 {name=l177 lab=gn0}
C {lab_pin.sym} 1220 1200 0 1 {name=l178 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 1200 0 0 {name=MPpassn0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 1170 0 1 {name=l179 lab=vbn}
C {lab_pin.sym} 1420 1200 0 0 {name=l180 lab=trim0_b}
C {lab_pin.sym} 1460 1230 0 1 {name=l181 lab=gn0}
C {lab_pin.sym} 1460 1200 0 1 {name=l182 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 1200 0 0 {name=MNoffn0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {holds the leg off} 1710 1130 0 0 0.2 0.2 {}
C {lab_pin.sym} 1700 1170 0 1 {name=l183 lab=gn0}
C {lab_pin.sym} 1660 1200 0 0 {name=l184 lab=trim0_b}
C {lab_pin.sym} 1700 1230 0 1 {name=l185 lab=vss}
C {lab_pin.sym} 1700 1200 0 1 {name=l186 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1440 0 0 {name=MNpassp0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1410 0 1 {name=l187 lab=vbp}
C {lab_pin.sym} -20 1440 0 0 {name=l188 lab=trim0}
C {lab_pin.sym} 20 1470 0 1 {name=l189 lab=gp0}
C {lab_pin.sym} 20 1440 0 1 {name=l190 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 1440 0 0 {name=MPpassp0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 260 1410 0 1 {name=l191 lab=vbp}
C {lab_pin.sym} 220 1440 0 0 {name=l192 lab=trim0_b}
C {lab_pin.sym} 260 1470 0 1 {name=l193 lab=gp0}
C {lab_pin.sym} 260 1440 0 1 {name=l194 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 1440 0 0 {name=MPoffp0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {holds the leg off} 510 1370 0 0 0.2 0.2 {}
C {lab_pin.sym} 500 1410 0 1 {name=l195 lab=vdd}
C {lab_pin.sym} 460 1440 0 0 {name=l196 lab=trim0}
C {lab_pin.sym} 500 1470 0 1 {name=l197 lab=gp0}
C {lab_pin.sym} 500 1440 0 1 {name=l198 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 1440 0 0 {name=MPinv1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 1410 0 1 {name=l199 lab=vdd}
C {lab_pin.sym} 700 1440 0 0 {name=l200 lab=trim1}
C {lab_pin.sym} 740 1470 0 1 {name=l201 lab=trim1_b}
C {lab_pin.sym} 740 1440 0 1 {name=l202 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 1440 0 0 {name=MNinv1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 1410 0 1 {name=l203 lab=trim1_b}
C {lab_pin.sym} 940 1440 0 0 {name=l204 lab=trim1}
C {lab_pin.sym} 980 1470 0 1 {name=l205 lab=vss}
C {lab_pin.sym} 980 1440 0 1 {name=l206 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1440 0 0 {name=MNpassn1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1410 0 1 {name=l207 lab=vbn}
C {lab_pin.sym} 1180 1440 0 0 {name=l208 lab=trim1}
C {lab_pin.sym} 1220 1470 0 1 {name=l209 lab=gn1}
C {lab_pin.sym} 1220 1440 0 1 {name=l210 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 1440 0 0 {name=MPpassn1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 1410 0 1 {name=l211 lab=vbn}
C {lab_pin.sym} 1420 1440 0 0 {name=l212 lab=trim1_b}
C {lab_pin.sym} 1460 1470 0 1 {name=l213 lab=gn1}
C {lab_pin.sym} 1460 1440 0 1 {name=l214 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 1440 0 0 {name=MNoffn1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {holds the leg off} 1710 1370 0 0 0.2 0.2 {}
C {lab_pin.sym} 1700 1410 0 1 {name=l215 lab=gn1}
C {lab_pin.sym} 1660 1440 0 0 {name=l216 lab=trim1_b}
C {lab_pin.sym} 1700 1470 0 1 {name=l217 lab=vss}
C {lab_pin.sym} 1700 1440 0 1 {name=l218 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1680 0 0 {name=MNpassp1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1650 0 1 {name=l219 lab=vbp}
C {lab_pin.sym} -20 1680 0 0 {name=l220 lab=trim1}
C {lab_pin.sym} 20 1710 0 1 {name=l221 lab=gp1}
C {lab_pin.sym} 20 1680 0 1 {name=l222 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 1680 0 0 {name=MPpassp1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 260 1650 0 1 {name=l223 lab=vbp}
C {lab_pin.sym} 220 1680 0 0 {name=l224 lab=trim1_b}
C {lab_pin.sym} 260 1710 0 1 {name=l225 lab=gp1}
C {lab_pin.sym} 260 1680 0 1 {name=l226 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 1680 0 0 {name=MPoffp1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {holds the leg off} 510 1610 0 0 0.2 0.2 {}
C {lab_pin.sym} 500 1650 0 1 {name=l227 lab=vdd}
C {lab_pin.sym} 460 1680 0 0 {name=l228 lab=trim1}
C {lab_pin.sym} 500 1710 0 1 {name=l229 lab=gp1}
C {lab_pin.sym} 500 1680 0 1 {name=l230 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 1680 0 0 {name=MPinv2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 1650 0 1 {name=l231 lab=vdd}
C {lab_pin.sym} 700 1680 0 0 {name=l232 lab=trim2}
C {lab_pin.sym} 740 1710 0 1 {name=l233 lab=trim2_b}
C {lab_pin.sym} 740 1680 0 1 {name=l234 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 1680 0 0 {name=MNinv2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 1650 0 1 {name=l235 lab=trim2_b}
C {lab_pin.sym} 940 1680 0 0 {name=l236 lab=trim2}
C {lab_pin.sym} 980 1710 0 1 {name=l237 lab=vss}
C {lab_pin.sym} 980 1680 0 1 {name=l238 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1680 0 0 {name=MNpassn2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1650 0 1 {name=l239 lab=vbn}
C {lab_pin.sym} 1180 1680 0 0 {name=l240 lab=trim2}
C {lab_pin.sym} 1220 1710 0 1 {name=l241 lab=gn2}
C {lab_pin.sym} 1220 1680 0 1 {name=l242 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 1680 0 0 {name=MPpassn2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 1650 0 1 {name=l243 lab=vbn}
C {lab_pin.sym} 1420 1680 0 0 {name=l244 lab=trim2_b}
C {lab_pin.sym} 1460 1710 0 1 {name=l245 lab=gn2}
C {lab_pin.sym} 1460 1680 0 1 {name=l246 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 1680 0 0 {name=MNoffn2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {holds the leg off} 1710 1610 0 0 0.2 0.2 {}
C {lab_pin.sym} 1700 1650 0 1 {name=l247 lab=gn2}
C {lab_pin.sym} 1660 1680 0 0 {name=l248 lab=trim2_b}
C {lab_pin.sym} 1700 1710 0 1 {name=l249 lab=vss}
C {lab_pin.sym} 1700 1680 0 1 {name=l250 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1920 0 0 {name=MNpassp2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1890 0 1 {name=l251 lab=vbp}
C {lab_pin.sym} -20 1920 0 0 {name=l252 lab=trim2}
C {lab_pin.sym} 20 1950 0 1 {name=l253 lab=gp2}
C {lab_pin.sym} 20 1920 0 1 {name=l254 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 1920 0 0 {name=MPpassp2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 260 1890 0 1 {name=l255 lab=vbp}
C {lab_pin.sym} 220 1920 0 0 {name=l256 lab=trim2_b}
C {lab_pin.sym} 260 1950 0 1 {name=l257 lab=gp2}
C {lab_pin.sym} 260 1920 0 1 {name=l258 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 1920 0 0 {name=MPoffp2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {holds the leg off} 510 1850 0 0 0.2 0.2 {}
C {lab_pin.sym} 500 1890 0 1 {name=l259 lab=vdd}
C {lab_pin.sym} 460 1920 0 0 {name=l260 lab=trim2}
C {lab_pin.sym} 500 1950 0 1 {name=l261 lab=gp2}
C {lab_pin.sym} 500 1920 0 1 {name=l262 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 1920 0 0 {name=MPbase0 l=0.5u w=52.2u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
T {base 3 units, legs 1:2:4} 750 1850 0 0 0.2 0.2 {}
C {lab_pin.sym} 740 1890 0 1 {name=l263 lab=vdd}
C {lab_pin.sym} 700 1920 0 0 {name=l264 lab=vbp}
C {lab_pin.sym} 740 1950 0 1 {name=l265 lab=xp0}
C {lab_pin.sym} 740 1920 0 1 {name=l266 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 1920 0 0 {name=MPleg0_0 l=0.5u w=17.4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 1890 0 1 {name=l267 lab=vdd}
C {lab_pin.sym} 940 1920 0 0 {name=l268 lab=gp0}
C {lab_pin.sym} 980 1950 0 1 {name=l269 lab=xp0}
C {lab_pin.sym} 980 1920 0 1 {name=l270 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1920 0 0 {name=MPleg1_0 l=0.5u w=34.8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1890 0 1 {name=l271 lab=vdd}
C {lab_pin.sym} 1180 1920 0 0 {name=l272 lab=gp1}
C {lab_pin.sym} 1220 1950 0 1 {name=l273 lab=xp0}
C {lab_pin.sym} 1220 1920 0 1 {name=l274 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 1920 0 0 {name=MPleg2_0 l=0.5u w=69.6u ng=7 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 1890 0 1 {name=l275 lab=vdd}
C {lab_pin.sym} 1420 1920 0 0 {name=l276 lab=gp2}
C {lab_pin.sym} 1460 1950 0 1 {name=l277 lab=xp0}
C {lab_pin.sym} 1460 1920 0 1 {name=l278 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 1920 0 0 {name=MPswitch0 l=0.13u w=24u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
T {wide, short edge outside C dV/I} 1710 1850 0 0 0.2 0.2 {}
C {lab_pin.sym} 1700 1890 0 1 {name=l279 lab=xp0}
C {lab_pin.sym} 1660 1920 0 0 {name=l280 lab=in}
C {lab_pin.sym} 1700 1950 0 1 {name=l281 lab=n0}
C {lab_pin.sym} 1700 1920 0 1 {name=l282 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2160 0 0 {name=MNswitch0 l=0.13u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2130 0 1 {name=l283 lab=n0}
C {lab_pin.sym} -20 2160 0 0 {name=l284 lab=in}
C {lab_pin.sym} 20 2190 0 1 {name=l285 lab=xn0}
C {lab_pin.sym} 20 2160 0 1 {name=l286 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 2160 0 0 {name=MNleg0_0 l=0.5u w=6.95u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 2130 0 1 {name=l287 lab=xn0}
C {lab_pin.sym} 220 2160 0 0 {name=l288 lab=gn0}
C {lab_pin.sym} 260 2190 0 1 {name=l289 lab=vss}
C {lab_pin.sym} 260 2160 0 1 {name=l290 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 2160 0 0 {name=MNleg1_0 l=0.5u w=13.9u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 2130 0 1 {name=l291 lab=xn0}
C {lab_pin.sym} 460 2160 0 0 {name=l292 lab=gn1}
C {lab_pin.sym} 500 2190 0 1 {name=l293 lab=vss}
C {lab_pin.sym} 500 2160 0 1 {name=l294 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 2160 0 0 {name=MNleg2_0 l=0.5u w=27.8u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 2130 0 1 {name=l295 lab=xn0}
C {lab_pin.sym} 700 2160 0 0 {name=l296 lab=gn2}
C {lab_pin.sym} 740 2190 0 1 {name=l297 lab=vss}
C {lab_pin.sym} 740 2160 0 1 {name=l298 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 2160 0 0 {name=MNbase0 l=0.5u w=20.85u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
T {strong inversion tracks the diode} 990 2090 0 0 0.2 0.2 {}
C {lab_pin.sym} 980 2130 0 1 {name=l299 lab=xn0}
C {lab_pin.sym} 940 2160 0 0 {name=l300 lab=vbn}
C {lab_pin.sym} 980 2190 0 1 {name=l301 lab=vss}
C {lab_pin.sym} 980 2160 0 1 {name=l302 lab=vss}
C {capa.sym} 1200 2160 0 0 {name=Cwire0 m=1 value=1.5f}
T {wire, 10 um} 1230 2090 0 0 0.2 0.2 {}
C {lab_pin.sym} 1200 2130 0 0 {name=l303 lab=n0}
C {lab_pin.sym} 1200 2190 0 0 {name=l304 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 2160 0 0 {name=MPtap0 l=0.21u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {2 um2 for matching, short for drive} 1470 2090 0 0 0.2 0.2 {}
C {lab_pin.sym} 1460 2130 0 1 {name=l305 lab=vdd}
C {lab_pin.sym} 1420 2160 0 0 {name=l306 lab=n0}
C {lab_pin.sym} 1460 2190 0 1 {name=l307 lab=b0}
C {lab_pin.sym} 1460 2160 0 1 {name=l308 lab=vdd}
T {sets the trip so both windows match} 1710 2090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 2160 0 0 {name=MNtap0 l=0.35u w=3.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 2130 0 1 {name=l309 lab=b0}
C {lab_pin.sym} 1660 2160 0 0 {name=l310 lab=n0}
C {lab_pin.sym} 1700 2190 0 1 {name=l311 lab=vss}
C {lab_pin.sym} 1700 2160 0 1 {name=l312 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1920 2160 0 0 {name=Cbal model=cap_cmim w=7.25e-6 l=7.25e-6 m=1 spiceprefix=X}
T {80 fF, a sharp edge starts the line alike either way} 1950 2090 0 0 0.2 0.2 {}
C {lab_pin.sym} 1920 2130 0 0 {name=l600 lab=xn0}
C {lab_pin.sym} 1920 2190 0 0 {name=l601 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2400 0 0 {name=MPbase1 l=0.5u w=52.2u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2370 0 1 {name=l313 lab=vdd}
C {lab_pin.sym} -20 2400 0 0 {name=l314 lab=vbp}
C {lab_pin.sym} 20 2430 0 1 {name=l315 lab=xp1}
C {lab_pin.sym} 20 2400 0 1 {name=l316 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 2400 0 0 {name=MPleg0_1 l=0.5u w=17.4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 260 2370 0 1 {name=l317 lab=vdd}
C {lab_pin.sym} 220 2400 0 0 {name=l318 lab=gp0}
C {lab_pin.sym} 260 2430 0 1 {name=l319 lab=xp1}
C {lab_pin.sym} 260 2400 0 1 {name=l320 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 2400 0 0 {name=MPleg1_1 l=0.5u w=34.8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 2370 0 1 {name=l321 lab=vdd}
C {lab_pin.sym} 460 2400 0 0 {name=l322 lab=gp1}
C {lab_pin.sym} 500 2430 0 1 {name=l323 lab=xp1}
C {lab_pin.sym} 500 2400 0 1 {name=l324 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 2400 0 0 {name=MPleg2_1 l=0.5u w=69.6u ng=7 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 2370 0 1 {name=l325 lab=vdd}
C {lab_pin.sym} 700 2400 0 0 {name=l326 lab=gp2}
C {lab_pin.sym} 740 2430 0 1 {name=l327 lab=xp1}
C {lab_pin.sym} 740 2400 0 1 {name=l328 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 2400 0 0 {name=MPswitch1 l=0.13u w=24u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 2370 0 1 {name=l329 lab=xp1}
C {lab_pin.sym} 940 2400 0 0 {name=l330 lab=n0}
C {lab_pin.sym} 980 2430 0 1 {name=l331 lab=n1}
C {lab_pin.sym} 980 2400 0 1 {name=l332 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2400 0 0 {name=MNswitch1 l=0.13u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 2370 0 1 {name=l333 lab=n1}
C {lab_pin.sym} 1180 2400 0 0 {name=l334 lab=n0}
C {lab_pin.sym} 1220 2430 0 1 {name=l335 lab=xn1}
C {lab_pin.sym} 1220 2400 0 1 {name=l336 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 2400 0 0 {name=MNleg0_1 l=0.5u w=6.95u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 2370 0 1 {name=l337 lab=xn1}
C {lab_pin.sym} 1420 2400 0 0 {name=l338 lab=gn0}
C {lab_pin.sym} 1460 2430 0 1 {name=l339 lab=vss}
C {lab_pin.sym} 1460 2400 0 1 {name=l340 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 2400 0 0 {name=MNleg1_1 l=0.5u w=13.9u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 2370 0 1 {name=l341 lab=xn1}
C {lab_pin.sym} 1660 2400 0 0 {name=l342 lab=gn1}
C {lab_pin.sym} 1700 2430 0 1 {name=l343 lab=vss}
C {lab_pin.sym} 1700 2400 0 1 {name=l344 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2640 0 0 {name=MNleg2_1 l=0.5u w=27.8u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2610 0 1 {name=l345 lab=xn1}
C {lab_pin.sym} -20 2640 0 0 {name=l346 lab=gn2}
C {lab_pin.sym} 20 2670 0 1 {name=l347 lab=vss}
C {lab_pin.sym} 20 2640 0 1 {name=l348 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 2640 0 0 {name=MNbase1 l=0.5u w=20.85u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 2610 0 1 {name=l349 lab=xn1}
C {lab_pin.sym} 220 2640 0 0 {name=l350 lab=vbn}
C {lab_pin.sym} 260 2670 0 1 {name=l351 lab=vss}
C {lab_pin.sym} 260 2640 0 1 {name=l352 lab=vss}
C {capa.sym} 480 2640 0 0 {name=Cwire1 m=1 value=1.5f}
C {lab_pin.sym} 480 2610 0 0 {name=l353 lab=n1}
C {lab_pin.sym} 480 2670 0 0 {name=l354 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 2640 0 0 {name=MPtap1 l=0.21u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 2610 0 1 {name=l355 lab=vdd}
C {lab_pin.sym} 700 2640 0 0 {name=l356 lab=n1}
C {lab_pin.sym} 740 2670 0 1 {name=l357 lab=b1}
C {lab_pin.sym} 740 2640 0 1 {name=l358 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 2640 0 0 {name=MNtap1 l=0.35u w=3.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 2610 0 1 {name=l359 lab=b1}
C {lab_pin.sym} 940 2640 0 0 {name=l360 lab=n1}
C {lab_pin.sym} 980 2670 0 1 {name=l361 lab=vss}
C {lab_pin.sym} 980 2640 0 1 {name=l362 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 2640 0 0 {name=MPbase2 l=0.5u w=52.2u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 2610 0 1 {name=l363 lab=vdd}
C {lab_pin.sym} 1180 2640 0 0 {name=l364 lab=vbp}
C {lab_pin.sym} 1220 2670 0 1 {name=l365 lab=xp2}
C {lab_pin.sym} 1220 2640 0 1 {name=l366 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 2640 0 0 {name=MPleg0_2 l=0.5u w=17.4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 2610 0 1 {name=l367 lab=vdd}
C {lab_pin.sym} 1420 2640 0 0 {name=l368 lab=gp0}
C {lab_pin.sym} 1460 2670 0 1 {name=l369 lab=xp2}
C {lab_pin.sym} 1460 2640 0 1 {name=l370 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 2640 0 0 {name=MPleg1_2 l=0.5u w=34.8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 2610 0 1 {name=l371 lab=vdd}
C {lab_pin.sym} 1660 2640 0 0 {name=l372 lab=gp1}
C {lab_pin.sym} 1700 2670 0 1 {name=l373 lab=xp2}
C {lab_pin.sym} 1700 2640 0 1 {name=l374 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2880 0 0 {name=MPleg2_2 l=0.5u w=69.6u ng=7 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2850 0 1 {name=l375 lab=vdd}
C {lab_pin.sym} -20 2880 0 0 {name=l376 lab=gp2}
C {lab_pin.sym} 20 2910 0 1 {name=l377 lab=xp2}
C {lab_pin.sym} 20 2880 0 1 {name=l378 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 2880 0 0 {name=MPswitch2 l=0.13u w=24u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 260 2850 0 1 {name=l379 lab=xp2}
C {lab_pin.sym} 220 2880 0 0 {name=l380 lab=n1}
C {lab_pin.sym} 260 2910 0 1 {name=l381 lab=n2}
C {lab_pin.sym} 260 2880 0 1 {name=l382 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 2880 0 0 {name=MNswitch2 l=0.13u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 2850 0 1 {name=l383 lab=n2}
C {lab_pin.sym} 460 2880 0 0 {name=l384 lab=n1}
C {lab_pin.sym} 500 2910 0 1 {name=l385 lab=xn2}
C {lab_pin.sym} 500 2880 0 1 {name=l386 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 2880 0 0 {name=MNleg0_2 l=0.5u w=6.95u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 2850 0 1 {name=l387 lab=xn2}
C {lab_pin.sym} 700 2880 0 0 {name=l388 lab=gn0}
C {lab_pin.sym} 740 2910 0 1 {name=l389 lab=vss}
C {lab_pin.sym} 740 2880 0 1 {name=l390 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 2880 0 0 {name=MNleg1_2 l=0.5u w=13.9u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 2850 0 1 {name=l391 lab=xn2}
C {lab_pin.sym} 940 2880 0 0 {name=l392 lab=gn1}
C {lab_pin.sym} 980 2910 0 1 {name=l393 lab=vss}
C {lab_pin.sym} 980 2880 0 1 {name=l394 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2880 0 0 {name=MNleg2_2 l=0.5u w=27.8u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 2850 0 1 {name=l395 lab=xn2}
C {lab_pin.sym} 1180 2880 0 0 {name=l396 lab=gn2}
C {lab_pin.sym} 1220 2910 0 1 {name=l397 lab=vss}
C {lab_pin.sym} 1220 2880 0 1 {name=l398 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 2880 0 0 {name=MNbase2 l=0.5u w=20.85u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 2850 0 1 {name=l399 lab=xn2}
C {lab_pin.sym} 1420 2880 0 0 {name=l400 lab=vbn}
C {lab_pin.sym} 1460 2910 0 1 {name=l401 lab=vss}
C {lab_pin.sym} 1460 2880 0 1 {name=l402 lab=vss}
C {capa.sym} 1680 2880 0 0 {name=Cwire2 m=1 value=1.5f}
C {lab_pin.sym} 1680 2850 0 0 {name=l403 lab=n2}
C {lab_pin.sym} 1680 2910 0 0 {name=l404 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3120 0 0 {name=MPtap2 l=0.21u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3090 0 1 {name=l405 lab=vdd}
C {lab_pin.sym} -20 3120 0 0 {name=l406 lab=n2}
C {lab_pin.sym} 20 3150 0 1 {name=l407 lab=b2}
C {lab_pin.sym} 20 3120 0 1 {name=l408 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 3120 0 0 {name=MNtap2 l=0.35u w=3.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 3090 0 1 {name=l409 lab=b2}
C {lab_pin.sym} 220 3120 0 0 {name=l410 lab=n2}
C {lab_pin.sym} 260 3150 0 1 {name=l411 lab=vss}
C {lab_pin.sym} 260 3120 0 1 {name=l412 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 3120 0 0 {name=MPbase3 l=0.5u w=52.2u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 3090 0 1 {name=l413 lab=vdd}
C {lab_pin.sym} 460 3120 0 0 {name=l414 lab=vbp}
C {lab_pin.sym} 500 3150 0 1 {name=l415 lab=xp3}
C {lab_pin.sym} 500 3120 0 1 {name=l416 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 3120 0 0 {name=MPleg0_3 l=0.5u w=17.4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 3090 0 1 {name=l417 lab=vdd}
C {lab_pin.sym} 700 3120 0 0 {name=l418 lab=gp0}
C {lab_pin.sym} 740 3150 0 1 {name=l419 lab=xp3}
C {lab_pin.sym} 740 3120 0 1 {name=l420 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 3120 0 0 {name=MPleg1_3 l=0.5u w=34.8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 3090 0 1 {name=l421 lab=vdd}
C {lab_pin.sym} 940 3120 0 0 {name=l422 lab=gp1}
C {lab_pin.sym} 980 3150 0 1 {name=l423 lab=xp3}
C {lab_pin.sym} 980 3120 0 1 {name=l424 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 3120 0 0 {name=MPleg2_3 l=0.5u w=69.6u ng=7 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 3090 0 1 {name=l425 lab=vdd}
C {lab_pin.sym} 1180 3120 0 0 {name=l426 lab=gp2}
C {lab_pin.sym} 1220 3150 0 1 {name=l427 lab=xp3}
C {lab_pin.sym} 1220 3120 0 1 {name=l428 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 3120 0 0 {name=MPswitch3 l=0.13u w=24u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 3090 0 1 {name=l429 lab=xp3}
C {lab_pin.sym} 1420 3120 0 0 {name=l430 lab=n2}
C {lab_pin.sym} 1460 3150 0 1 {name=l431 lab=n3}
C {lab_pin.sym} 1460 3120 0 1 {name=l432 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 3120 0 0 {name=MNswitch3 l=0.13u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 3090 0 1 {name=l433 lab=n3}
C {lab_pin.sym} 1660 3120 0 0 {name=l434 lab=n2}
C {lab_pin.sym} 1700 3150 0 1 {name=l435 lab=xn3}
C {lab_pin.sym} 1700 3120 0 1 {name=l436 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3360 0 0 {name=MNleg0_3 l=0.5u w=6.95u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3330 0 1 {name=l437 lab=xn3}
C {lab_pin.sym} -20 3360 0 0 {name=l438 lab=gn0}
C {lab_pin.sym} 20 3390 0 1 {name=l439 lab=vss}
C {lab_pin.sym} 20 3360 0 1 {name=l440 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 3360 0 0 {name=MNleg1_3 l=0.5u w=13.9u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 3330 0 1 {name=l441 lab=xn3}
C {lab_pin.sym} 220 3360 0 0 {name=l442 lab=gn1}
C {lab_pin.sym} 260 3390 0 1 {name=l443 lab=vss}
C {lab_pin.sym} 260 3360 0 1 {name=l444 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 3360 0 0 {name=MNleg2_3 l=0.5u w=27.8u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 3330 0 1 {name=l445 lab=xn3}
C {lab_pin.sym} 460 3360 0 0 {name=l446 lab=gn2}
C {lab_pin.sym} 500 3390 0 1 {name=l447 lab=vss}
C {lab_pin.sym} 500 3360 0 1 {name=l448 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 3360 0 0 {name=MNbase3 l=0.5u w=20.85u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 3330 0 1 {name=l449 lab=xn3}
C {lab_pin.sym} 700 3360 0 0 {name=l450 lab=vbn}
C {lab_pin.sym} 740 3390 0 1 {name=l451 lab=vss}
C {lab_pin.sym} 740 3360 0 1 {name=l452 lab=vss}
C {capa.sym} 960 3360 0 0 {name=Cwire3 m=1 value=1.5f}
C {lab_pin.sym} 960 3330 0 0 {name=l453 lab=n3}
C {lab_pin.sym} 960 3390 0 0 {name=l454 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 3360 0 0 {name=MPtap3 l=0.21u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 3330 0 1 {name=l455 lab=vdd}
C {lab_pin.sym} 1180 3360 0 0 {name=l456 lab=n3}
C {lab_pin.sym} 1220 3390 0 1 {name=l457 lab=b3}
C {lab_pin.sym} 1220 3360 0 1 {name=l458 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 3360 0 0 {name=MNtap3 l=0.35u w=3.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 3330 0 1 {name=l459 lab=b3}
C {lab_pin.sym} 1420 3360 0 0 {name=l460 lab=n3}
C {lab_pin.sym} 1460 3390 0 1 {name=l461 lab=vss}
C {lab_pin.sym} 1460 3360 0 1 {name=l462 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 3360 0 0 {name=MPbase4 l=0.5u w=52.2u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 3330 0 1 {name=l463 lab=vdd}
C {lab_pin.sym} 1660 3360 0 0 {name=l464 lab=vbp}
C {lab_pin.sym} 1700 3390 0 1 {name=l465 lab=xp4}
C {lab_pin.sym} 1700 3360 0 1 {name=l466 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3600 0 0 {name=MPleg0_4 l=0.5u w=17.4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3570 0 1 {name=l467 lab=vdd}
C {lab_pin.sym} -20 3600 0 0 {name=l468 lab=gp0}
C {lab_pin.sym} 20 3630 0 1 {name=l469 lab=xp4}
C {lab_pin.sym} 20 3600 0 1 {name=l470 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 3600 0 0 {name=MPleg1_4 l=0.5u w=34.8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 260 3570 0 1 {name=l471 lab=vdd}
C {lab_pin.sym} 220 3600 0 0 {name=l472 lab=gp1}
C {lab_pin.sym} 260 3630 0 1 {name=l473 lab=xp4}
C {lab_pin.sym} 260 3600 0 1 {name=l474 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 3600 0 0 {name=MPleg2_4 l=0.5u w=69.6u ng=7 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 3570 0 1 {name=l475 lab=vdd}
C {lab_pin.sym} 460 3600 0 0 {name=l476 lab=gp2}
C {lab_pin.sym} 500 3630 0 1 {name=l477 lab=xp4}
C {lab_pin.sym} 500 3600 0 1 {name=l478 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 3600 0 0 {name=MPswitch4 l=0.13u w=24u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 3570 0 1 {name=l479 lab=xp4}
C {lab_pin.sym} 700 3600 0 0 {name=l480 lab=n3}
C {lab_pin.sym} 740 3630 0 1 {name=l481 lab=n4}
C {lab_pin.sym} 740 3600 0 1 {name=l482 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 3600 0 0 {name=MNswitch4 l=0.13u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 3570 0 1 {name=l483 lab=n4}
C {lab_pin.sym} 940 3600 0 0 {name=l484 lab=n3}
C {lab_pin.sym} 980 3630 0 1 {name=l485 lab=xn4}
C {lab_pin.sym} 980 3600 0 1 {name=l486 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 3600 0 0 {name=MNleg0_4 l=0.5u w=6.95u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 3570 0 1 {name=l487 lab=xn4}
C {lab_pin.sym} 1180 3600 0 0 {name=l488 lab=gn0}
C {lab_pin.sym} 1220 3630 0 1 {name=l489 lab=vss}
C {lab_pin.sym} 1220 3600 0 1 {name=l490 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 3600 0 0 {name=MNleg1_4 l=0.5u w=13.9u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 3570 0 1 {name=l491 lab=xn4}
C {lab_pin.sym} 1420 3600 0 0 {name=l492 lab=gn1}
C {lab_pin.sym} 1460 3630 0 1 {name=l493 lab=vss}
C {lab_pin.sym} 1460 3600 0 1 {name=l494 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 3600 0 0 {name=MNleg2_4 l=0.5u w=27.8u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 3570 0 1 {name=l495 lab=xn4}
C {lab_pin.sym} 1660 3600 0 0 {name=l496 lab=gn2}
C {lab_pin.sym} 1700 3630 0 1 {name=l497 lab=vss}
C {lab_pin.sym} 1700 3600 0 1 {name=l498 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3840 0 0 {name=MNbase4 l=0.5u w=20.85u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3810 0 1 {name=l499 lab=xn4}
C {lab_pin.sym} -20 3840 0 0 {name=l500 lab=vbn}
C {lab_pin.sym} 20 3870 0 1 {name=l501 lab=vss}
C {lab_pin.sym} 20 3840 0 1 {name=l502 lab=vss}
C {capa.sym} 240 3840 0 0 {name=Cwire4 m=1 value=1.5f}
C {lab_pin.sym} 240 3810 0 0 {name=l503 lab=n4}
C {lab_pin.sym} 240 3870 0 0 {name=l504 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 3840 0 0 {name=MPtap4 l=0.21u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 3810 0 1 {name=l505 lab=vdd}
C {lab_pin.sym} 460 3840 0 0 {name=l506 lab=n4}
C {lab_pin.sym} 500 3870 0 1 {name=l507 lab=b4}
C {lab_pin.sym} 500 3840 0 1 {name=l508 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 3840 0 0 {name=MNtap4 l=0.35u w=3.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 3810 0 1 {name=l509 lab=b4}
C {lab_pin.sym} 700 3840 0 0 {name=l510 lab=n4}
C {lab_pin.sym} 740 3870 0 1 {name=l511 lab=vss}
C {lab_pin.sym} 740 3840 0 1 {name=l512 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 3840 0 0 {name=MPdummybase l=0.5u w=52.2u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
T {s5 replica with its legs, so n4 sees a stage} 990 3770 0 0 0.2 0.2 {}
C {lab_pin.sym} 980 3810 0 1 {name=l513 lab=vdd}
C {lab_pin.sym} 940 3840 0 0 {name=l514 lab=vbp}
C {lab_pin.sym} 980 3870 0 1 {name=l515 lab=xp5}
C {lab_pin.sym} 980 3840 0 1 {name=l516 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 3840 0 0 {name=MPdummyleg0 l=0.5u w=17.4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 3810 0 1 {name=l517 lab=vdd}
C {lab_pin.sym} 1180 3840 0 0 {name=l518 lab=gp0}
C {lab_pin.sym} 1220 3870 0 1 {name=l519 lab=xp5}
C {lab_pin.sym} 1220 3840 0 1 {name=l520 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 3840 0 0 {name=MPdummyleg1 l=0.5u w=34.8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 3810 0 1 {name=l521 lab=vdd}
C {lab_pin.sym} 1420 3840 0 0 {name=l522 lab=gp1}
C {lab_pin.sym} 1460 3870 0 1 {name=l523 lab=xp5}
C {lab_pin.sym} 1460 3840 0 1 {name=l524 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 3840 0 0 {name=MPdummyleg2 l=0.5u w=69.6u ng=7 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 3810 0 1 {name=l525 lab=vdd}
C {lab_pin.sym} 1660 3840 0 0 {name=l526 lab=gp2}
C {lab_pin.sym} 1700 3870 0 1 {name=l527 lab=xp5}
C {lab_pin.sym} 1700 3840 0 1 {name=l528 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 4080 0 0 {name=MPdummy l=0.13u w=24u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 4050 0 1 {name=l529 lab=xp5}
C {lab_pin.sym} -20 4080 0 0 {name=l530 lab=n4}
C {lab_pin.sym} 20 4110 0 1 {name=l531 lab=n5}
C {lab_pin.sym} 20 4080 0 1 {name=l532 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 4080 0 0 {name=MNdummy l=0.13u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 4050 0 1 {name=l533 lab=n5}
C {lab_pin.sym} 220 4080 0 0 {name=l534 lab=n4}
C {lab_pin.sym} 260 4110 0 1 {name=l535 lab=xn5}
C {lab_pin.sym} 260 4080 0 1 {name=l536 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 4080 0 0 {name=MNdummyleg0 l=0.5u w=6.95u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 4050 0 1 {name=l537 lab=xn5}
C {lab_pin.sym} 460 4080 0 0 {name=l538 lab=gn0}
C {lab_pin.sym} 500 4110 0 1 {name=l539 lab=vss}
C {lab_pin.sym} 500 4080 0 1 {name=l540 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 4080 0 0 {name=MNdummyleg1 l=0.5u w=13.9u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 4050 0 1 {name=l541 lab=xn5}
C {lab_pin.sym} 700 4080 0 0 {name=l542 lab=gn1}
C {lab_pin.sym} 740 4110 0 1 {name=l543 lab=vss}
C {lab_pin.sym} 740 4080 0 1 {name=l544 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 4080 0 0 {name=MNdummyleg2 l=0.5u w=27.8u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 4050 0 1 {name=l545 lab=xn5}
C {lab_pin.sym} 940 4080 0 0 {name=l546 lab=gn2}
C {lab_pin.sym} 980 4110 0 1 {name=l547 lab=vss}
C {lab_pin.sym} 980 4080 0 1 {name=l548 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 4080 0 0 {name=MNdummybase l=0.5u w=20.85u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 4050 0 1 {name=l549 lab=xn5}
C {lab_pin.sym} 1180 4080 0 0 {name=l550 lab=vbn}
C {lab_pin.sym} 1220 4110 0 1 {name=l551 lab=vss}
C {lab_pin.sym} 1220 4080 0 1 {name=l552 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1440 4080 0 0 {name=Cdummy model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
T {stands in for the s6 and tap gates} 1470 4010 0 0 0.2 0.2 {}
C {lab_pin.sym} 1440 4050 0 0 {name=l553 lab=n5}
C {lab_pin.sym} 1440 4110 0 0 {name=l554 lab=vss}
