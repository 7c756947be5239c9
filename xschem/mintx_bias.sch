v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -400 0 0 {name=p1 lab=ibias}
C {opin.sym} -600 -360 0 0 {name=p2 lab=iref_n}
C {opin.sym} -600 -320 0 0 {name=p3 lab=iref_p}
C {opin.sym} -600 -280 0 0 {name=p4 lab=iq_p0}
C {opin.sym} -600 -240 0 0 {name=p5 lab=iq_n0}
C {opin.sym} -600 -120 0 0 {name=p8 lab=iq_p1}
C {opin.sym} -600 -80 0 0 {name=p9 lab=iq_n1}
C {iopin.sym} -600 -200 0 0 {name=p6 lab=vdd}
C {iopin.sym} -600 -160 0 0 {name=p7 lab=vss}
C {sg13g2_pr/rsil.sym} 0 0 0 0 {name=Rcasn w=0.5e-6 l=24e-6 model=rsil body=vss spiceprefix=X b=29 m=1}
T {10k, 0.2 V across the main device} 30 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=ibias}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=gmn}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 0 0 0 {name=MNcas1 l=0.2u w=4u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 -30 0 1 {name=l3 lab=gmn}
C {lab_pin.sym} 220 0 0 0 {name=l4 lab=ibias}
C {lab_pin.sym} 260 30 0 1 {name=l5 lab=sn1}
C {lab_pin.sym} 260 0 0 1 {name=l6 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 0 0 0 {name=MNmain1 l=0.5u w=4u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
T {fingers as wide as the iq_n leg} 510 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 500 -30 0 1 {name=l7 lab=sn1}
C {lab_pin.sym} 460 0 0 0 {name=l8 lab=gmn}
C {lab_pin.sym} 500 30 0 1 {name=l9 lab=vss}
C {lab_pin.sym} 500 0 0 1 {name=l10 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 0 0 0 {name=MNcas2 l=0.2u w=4u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 -30 0 1 {name=l11 lab=gcp}
C {lab_pin.sym} 700 0 0 0 {name=l12 lab=ibias}
C {lab_pin.sym} 740 30 0 1 {name=l13 lab=sn2}
C {lab_pin.sym} 740 0 0 1 {name=l14 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 0 0 0 {name=MNmain2 l=0.5u w=4u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 -30 0 1 {name=l15 lab=sn2}
C {lab_pin.sym} 940 0 0 0 {name=l16 lab=gmn}
C {lab_pin.sym} 980 30 0 1 {name=l17 lab=vss}
C {lab_pin.sym} 980 0 0 1 {name=l18 lab=vss}
C {sg13g2_pr/rsil.sym} 1200 0 0 0 {name=Rcasp w=0.5e-6 l=24e-6 model=rsil body=vss spiceprefix=X b=29 m=1}
T {10k, 0.2 V across the main device} 1230 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 1200 -30 0 0 {name=l19 lab=gmp}
C {lab_pin.sym} 1200 30 0 0 {name=l20 lab=gcp}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 0 0 0 {name=MPmain1 l=4u w=38.4u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
T {long, like the outputs} 1470 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 1460 -30 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 1420 0 0 0 {name=l22 lab=gmp}
C {lab_pin.sym} 1460 30 0 1 {name=l23 lab=sp1}
C {lab_pin.sym} 1460 0 0 1 {name=l24 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 0 0 0 {name=MPcas1 l=0.5u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 -30 0 1 {name=l25 lab=sp1}
C {lab_pin.sym} 1660 0 0 0 {name=l26 lab=gcp}
C {lab_pin.sym} 1700 30 0 1 {name=l27 lab=gmp}
C {lab_pin.sym} 1700 0 0 1 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 240 0 0 {name=MPmain_n l=4u w=110u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
T {440 um2, the pair sets tauP - tauN} 30 170 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 210 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} -20 240 0 0 {name=l30 lab=gmp}
C {lab_pin.sym} 20 270 0 1 {name=l31 lab=sp_n}
C {lab_pin.sym} 20 240 0 1 {name=l32 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 240 0 0 {name=MPcas_n l=0.5u w=20u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {57 uA, 0.35 V compliance at 1.08 V} 270 170 0 0 0.2 0.2 {}
C {lab_pin.sym} 260 210 0 1 {name=l33 lab=sp_n}
C {lab_pin.sym} 220 240 0 0 {name=l34 lab=gcp}
C {lab_pin.sym} 260 270 0 1 {name=l35 lab=iref_n}
C {lab_pin.sym} 260 240 0 1 {name=l36 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 240 0 0 {name=MPmain_p l=4u w=110u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 210 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 460 240 0 0 {name=l38 lab=gmp}
C {lab_pin.sym} 500 270 0 1 {name=l39 lab=sp_p}
C {lab_pin.sym} 500 240 0 1 {name=l40 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 240 0 0 {name=MPcas_p l=0.5u w=20u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 210 0 1 {name=l41 lab=sp_p}
C {lab_pin.sym} 700 240 0 0 {name=l42 lab=gcp}
C {lab_pin.sym} 740 270 0 1 {name=l43 lab=iref_p}
C {lab_pin.sym} 740 240 0 1 {name=l44 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 240 0 0 {name=MPmain_q0 l=4u w=7.68u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {4 uA to core 0's push replicas} 990 170 0 0 0.2 0.2 {}
C {lab_pin.sym} 980 210 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} 940 240 0 0 {name=l46 lab=gmp}
C {lab_pin.sym} 980 270 0 1 {name=l47 lab=sp_q0}
C {lab_pin.sym} 980 240 0 1 {name=l48 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 240 0 0 {name=MPcas_q0 l=0.5u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 210 0 1 {name=l49 lab=sp_q0}
C {lab_pin.sym} 1180 240 0 0 {name=l50 lab=gcp}
C {lab_pin.sym} 1220 270 0 1 {name=l51 lab=iq_p0}
C {lab_pin.sym} 1220 240 0 1 {name=l52 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 240 0 0 {name=MNmain_q0 l=0.5u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {4 uA from core 0's pull replicas} 1470 170 0 0 0.2 0.2 {}
C {lab_pin.sym} 1460 210 0 1 {name=l53 lab=sn_q0}
C {lab_pin.sym} 1420 240 0 0 {name=l54 lab=gmn}
C {lab_pin.sym} 1460 270 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 1460 240 0 1 {name=l56 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 240 0 0 {name=MNcas_q0 l=0.2u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 210 0 1 {name=l57 lab=iq_n0}
C {lab_pin.sym} 1660 240 0 0 {name=l58 lab=ibias}
C {lab_pin.sym} 1700 270 0 1 {name=l59 lab=sn_q0}
C {lab_pin.sym} 1700 240 0 1 {name=l60 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 480 0 0 {name=MPmain_q1 l=4u w=7.68u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {4 uA to core 1's push replicas} 990 410 0 0 0.2 0.2 {}
C {lab_pin.sym} 980 450 0 1 {name=l101 lab=vdd}
C {lab_pin.sym} 940 480 0 0 {name=l102 lab=gmp}
C {lab_pin.sym} 980 510 0 1 {name=l103 lab=sp_q1}
C {lab_pin.sym} 980 480 0 1 {name=l104 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 480 0 0 {name=MPcas_q1 l=0.5u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 450 0 1 {name=l105 lab=sp_q1}
C {lab_pin.sym} 1180 480 0 0 {name=l106 lab=gcp}
C {lab_pin.sym} 1220 510 0 1 {name=l107 lab=iq_p1}
C {lab_pin.sym} 1220 480 0 1 {name=l108 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 480 0 0 {name=MNmain_q1 l=0.5u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {4 uA from core 1's pull replicas} 1470 410 0 0 0.2 0.2 {}
C {lab_pin.sym} 1460 450 0 1 {name=l109 lab=sn_q1}
C {lab_pin.sym} 1420 480 0 0 {name=l110 lab=gmn}
C {lab_pin.sym} 1460 510 0 1 {name=l111 lab=vss}
C {lab_pin.sym} 1460 480 0 1 {name=l112 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 480 0 0 {name=MNcas_q1 l=0.2u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 450 0 1 {name=l113 lab=iq_n1}
C {lab_pin.sym} 1660 480 0 0 {name=l114 lab=ibias}
C {lab_pin.sym} 1700 510 0 1 {name=l115 lab=sn_q1}
C {lab_pin.sym} 1700 480 0 1 {name=l116 lab=vss}
