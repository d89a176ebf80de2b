v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -200 0 0 {name=p1 lab=VSW}
C {ipin.sym} -300 -160 0 0 {name=p2 lab=VREF}
C {opin.sym} -300 -120 0 0 {name=p3 lab=NBIAS}
C {opin.sym} -300 -80 0 0 {name=p4 lab=PBIAS}
C {iopin.sym} -300 -40 0 0 {name=p5 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=M1 l=200u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=PREF}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=VREF}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {long channel sets about 36 nA from VREF} 50 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 0 0 0 {name=M2 l=2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l5 lab=VSW}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=PREF}
C {lab_pin.sym} 220 30 0 1 {name=l7 lab=PREF}
C {lab_pin.sym} 220 0 0 1 {name=l8 lab=VSW}
T {reference diode} 250 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 0 0 0 {name=M3 l=2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l9 lab=VSW}
C {lab_pin.sym} 380 0 0 0 {name=l10 lab=PREF}
C {lab_pin.sym} 420 30 0 1 {name=l11 lab=NBIAS}
C {lab_pin.sym} 420 0 0 1 {name=l12 lab=VSW}
T {copy of the reference} 450 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 0 0 0 {name=M4 l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l13 lab=NBIAS}
C {lab_pin.sym} 580 0 0 0 {name=l14 lab=NBIAS}
C {lab_pin.sym} 620 30 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 620 0 0 1 {name=l16 lab=VSS}
T {NBIAS unit 1u/2u carries 36 nA} 650 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 200 0 0 {name=M5 l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l17 lab=PBIAS}
C {lab_pin.sym} -20 200 0 0 {name=l18 lab=NBIAS}
C {lab_pin.sym} 20 230 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 20 200 0 1 {name=l20 lab=VSS}
T {one NBIAS unit for the PMOS bias} 50 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 200 0 0 {name=M6 l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 170 0 1 {name=l21 lab=VSW}
C {lab_pin.sym} 180 200 0 0 {name=l22 lab=PBIAS}
C {lab_pin.sym} 220 230 0 1 {name=l23 lab=PBIAS}
C {lab_pin.sym} 220 200 0 1 {name=l24 lab=VSW}
T {PBIAS diode, unit 1u/2u carries about 50 nA} 250 240 0 0 0.2 0.2 {}
