v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -200 0 0 {name=p1 lab=VSTORE}
C {ipin.sym} -300 -160 0 0 {name=p2 lab=SENSE}
C {ipin.sym} -300 -120 0 0 {name=p3 lab=VREF}
C {opin.sym} -300 -80 0 0 {name=p4 lab=GATE}
C {iopin.sym} -300 -40 0 0 {name=p5 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=M1 l=1u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=TAIL}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=SENSE}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=N1}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSTORE}
T {PMOS pair, works at a 1.2 V input from 2.1 V up, 8 um2 for offset} 50 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 0 0 0 {name=M2 l=1u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l5 lab=TAIL}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=VREF}
C {lab_pin.sym} 220 30 0 1 {name=l7 lab=OUT}
C {lab_pin.sym} 220 0 0 1 {name=l8 lab=VSTORE}
T {PMOS pair} 250 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 0 0 0 {name=M3 l=1u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l9 lab=N1}
C {lab_pin.sym} 380 0 0 0 {name=l10 lab=N1}
C {lab_pin.sym} 420 30 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 420 0 0 1 {name=l12 lab=VSS}
T {mirror load, 8 um2 for offset at 1 um length, which keeps the output pole above crossover} 450 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 0 0 0 {name=M4 l=1u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l13 lab=OUT}
C {lab_pin.sym} 580 0 0 0 {name=l14 lab=N1}
C {lab_pin.sym} 620 30 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 620 0 0 1 {name=l16 lab=VSS}
T {mirror load, pulls OUT to VSS below the limit} 650 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 200 0 0 {name=M5 l=2u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l17 lab=VSTORE}
C {lab_pin.sym} -20 200 0 0 {name=l18 lab=PBIAS}
C {lab_pin.sym} 20 230 0 1 {name=l19 lab=TAIL}
C {lab_pin.sym} 20 200 0 1 {name=l20 lab=VSTORE}
T {tail, three times the reference, so the output pole clears the crossover at 500 uA} 50 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 200 0 0 {name=M6 l=240u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 170 0 1 {name=l21 lab=PBIAS}
C {lab_pin.sym} 180 200 0 0 {name=l22 lab=VREF}
C {lab_pin.sym} 220 230 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 220 200 0 1 {name=l24 lab=VSS}
T {long channel sets about 30 nA from VREF} 250 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 200 0 0 {name=M7 l=2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 170 0 1 {name=l25 lab=VSTORE}
C {lab_pin.sym} 380 200 0 0 {name=l26 lab=PBIAS}
C {lab_pin.sym} 420 230 0 1 {name=l27 lab=PBIAS}
C {lab_pin.sym} 420 200 0 1 {name=l28 lab=VSTORE}
T {reference diode} 450 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 200 0 0 {name=M8 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 170 0 1 {name=l29 lab=VSTORE}
C {lab_pin.sym} 580 200 0 0 {name=l30 lab=OUT}
C {lab_pin.sym} 620 230 0 1 {name=l31 lab=GATE}
C {lab_pin.sym} 620 200 0 1 {name=l32 lab=VSS}
T {follower, OUT sees a few fF instead of the shunt gate} 650 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 400 0 0 {name=M9 l=1u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l33 lab=GATE}
C {lab_pin.sym} -20 400 0 0 {name=l34 lab=N1}
C {lab_pin.sym} 20 430 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 20 400 0 1 {name=l36 lab=VSS}
T {follower sink, strongest when the shunt should be off} 50 440 0 0 0.2 0.2 {}
