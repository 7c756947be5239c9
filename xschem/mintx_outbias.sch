v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=out}
C {iopin.sym} -400 -560 0 0 {name=p2 lab=vdd}
C {iopin.sym} -400 -520 0 0 {name=p3 lab=vss}
C {sg13g2_pr/rsil.sym} 0 -200 0 0 {name=R1 w=0.5e-6 l=217e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
T {divider, 0.2 mA, sets vmid} 30 -210 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 -230 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 0 -170 0 0 {name=l2 lab=vmid}
C {sg13g2_pr/rsil.sym} 0 0 0 0 {name=R2 w=0.5e-6 l=217e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
T {matched to R1} 30 -10 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 -30 0 0 {name=l3 lab=vmid}
C {lab_pin.sym} 0 30 0 0 {name=l4 lab=vss}
C {sg13g2_pr/rsil.sym} 200 -100 0 0 {name=R3 w=0.5e-6 l=71.5e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
T {1 kohm feed, keeps the pulse off vmid} 230 -110 0 0 0.2 0.2 {}
C {lab_pin.sym} 200 -130 0 0 {name=l5 lab=vmid}
C {lab_pin.sym} 200 -70 0 0 {name=l6 lab=out}
C {sg13g2_pr/cap_cmim.sym} 400 -100 0 0 {name=C1 model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
T {holds vmid during a pulse} 430 -110 0 0 0.2 0.2 {}
C {lab_pin.sym} 400 -130 0 0 {name=l7 lab=vmid}
C {lab_pin.sym} 400 -70 0 0 {name=l8 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 600 -100 0 0 {name=C2 model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
T {local decoupling} 630 -110 0 0 0.2 0.2 {}
C {lab_pin.sym} 600 -130 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 600 -70 0 0 {name=l10 lab=vss}
