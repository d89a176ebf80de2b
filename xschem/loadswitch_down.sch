v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {thick-oxide inverter on VOUT: a 3.6 V input never reaches a thin gate, and no static current flows} 40 -160 0 0 0.2 0.2 {}
T {lv inverter restores the polarity and the edge} 240 -160 0 0 0.2 0.2 {}
C {ipin.sym} -300 -100 0 0 {name=p1 lab=IN}
C {opin.sym} 500 -100 0 0 {name=p2 lab=OUT}
C {iopin.sym} -300 -200 0 0 {name=p3 lab=VOUT}
C {iopin.sym} -300 200 0 0 {name=p4 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -100 0 0 {name=M1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -130 0 1 {name=l1 lab=VOUT}
C {lab_pin.sym} -20 -100 0 0 {name=l2 lab=IN}
C {lab_pin.sym} 20 -70 0 1 {name=l3 lab=MID}
C {lab_pin.sym} 20 -100 0 1 {name=l4 lab=VOUT}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 50 0 0 {name=M2 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 20 0 1 {name=l5 lab=MID}
C {lab_pin.sym} -20 50 0 0 {name=l6 lab=IN}
C {lab_pin.sym} 20 80 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 20 50 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -100 0 0 {name=M3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -130 0 1 {name=l9 lab=VOUT}
C {lab_pin.sym} 180 -100 0 0 {name=l10 lab=MID}
C {lab_pin.sym} 220 -70 0 1 {name=l11 lab=OUT}
C {lab_pin.sym} 220 -100 0 1 {name=l12 lab=VOUT}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 50 0 0 {name=M4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 20 0 1 {name=l13 lab=OUT}
C {lab_pin.sym} 180 50 0 0 {name=l14 lab=MID}
C {lab_pin.sym} 220 80 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 220 50 0 1 {name=l16 lab=VSS}
