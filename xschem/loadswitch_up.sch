v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {strong pull-down: 1.2 V on the gate must beat the long pull-up at ss_cold} 40 80 0 0 0.2 0.2 {}
T {long pull-up: about 1 uA while the input is high, and reads inactive on a dead rail} 40 -160 0 0 0.2 0.2 {}
C {ipin.sym} -300 -100 0 0 {name=p1 lab=IN}
C {opin.sym} 300 -100 0 0 {name=p2 lab=OUTB}
C {iopin.sym} -300 -200 0 0 {name=p3 lab=VSTORE}
C {iopin.sym} -300 200 0 0 {name=p4 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -100 0 0 {name=M1 l=20u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -130 0 1 {name=l1 lab=VSTORE}
C {lab_pin.sym} -20 -100 0 0 {name=l2 lab=VSS}
C {lab_pin.sym} 20 -70 0 1 {name=l3 lab=OUTB}
C {lab_pin.sym} 20 -100 0 1 {name=l4 lab=VSTORE}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 50 0 0 {name=M2 l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 20 0 1 {name=l5 lab=OUTB}
C {lab_pin.sym} -20 50 0 0 {name=l6 lab=IN}
C {lab_pin.sym} 20 80 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 20 50 0 1 {name=l8 lab=VSS}
