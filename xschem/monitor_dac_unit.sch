v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 -100 0 0 {name=p1 lab=EN}
C {ipin.sym} -300 -60 0 0 {name=p2 lab=VBN}
C {iopin.sym} -300 -20 0 0 {name=p3 lab=OUT}
C {iopin.sym} -300 20 0 0 {name=p4 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -100 0 0 {name=MS l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -130 0 1 {name=l1 lab=OUT}
C {lab_pin.sym} -20 -100 0 0 {name=l2 lab=EN}
C {lab_pin.sym} 20 -70 0 1 {name=l3 lab=MID}
C {lab_pin.sym} 20 -100 0 1 {name=l4 lab=VSS}
T {small, in triode at 1 nA} 60 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 50 0 0 {name=MI l=8u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 20 0 1 {name=l5 lab=MID}
C {lab_pin.sym} -20 50 0 0 {name=l6 lab=VBN}
C {lab_pin.sym} 20 80 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 20 50 0 1 {name=l8 lab=VSS}
T {16 um2, about 5% current mismatch} 60 30 0 0 0.2 0.2 {}
