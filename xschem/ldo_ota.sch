v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -200 0 0 {name=p1 lab=VSW}
C {ipin.sym} -300 -160 0 0 {name=p2 lab=PLUS}
C {ipin.sym} -300 -120 0 0 {name=p3 lab=MINUS}
C {ipin.sym} -300 -80 0 0 {name=p4 lab=NBIAS}
C {opin.sym} -300 -40 0 0 {name=p5 lab=OUT}
C {iopin.sym} -300 0 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=M1 l=6u w=16u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=N1}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=PLUS}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=TAIL}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {weak inversion, 96 um2 for about 1 mV of offset} 50 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 0 0 0 {name=M2 l=6u w=16u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l5 lab=OUT}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=MINUS}
C {lab_pin.sym} 220 30 0 1 {name=l7 lab=TAIL}
C {lab_pin.sym} 220 0 0 1 {name=l8 lab=VSS}
T {weak inversion, 96 um2 for about 1 mV of offset} 250 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 0 0 0 {name=M3 l=12u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l9 lab=VSW}
C {lab_pin.sym} 380 0 0 0 {name=l10 lab=N1}
C {lab_pin.sym} 420 30 0 1 {name=l11 lab=N1}
C {lab_pin.sym} 420 0 0 1 {name=l12 lab=VSW}
T {mirror load, 48 um2} 450 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 0 0 0 {name=M4 l=12u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l13 lab=VSW}
C {lab_pin.sym} 580 0 0 0 {name=l14 lab=N1}
C {lab_pin.sym} 620 30 0 1 {name=l15 lab=OUT}
C {lab_pin.sym} 620 0 0 1 {name=l16 lab=VSW}
T {mirror load, 48 um2} 650 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 200 0 0 {name=M5 l=4u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l17 lab=TAIL}
C {lab_pin.sym} -20 200 0 0 {name=l18 lab=NBIAS}
C {lab_pin.sym} 20 230 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 20 200 0 1 {name=l20 lab=VSS}
T {fixed tail, about 10 nA} 50 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 200 0 0 {name=M6 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 170 0 1 {name=l21 lab=VSW}
C {lab_pin.sym} 180 200 0 0 {name=l22 lab=OUT}
C {lab_pin.sym} 220 230 0 1 {name=l23 lab=NA}
C {lab_pin.sym} 220 200 0 1 {name=l24 lab=VSW}
T {copy of the pass device, 1/200 of its width} 250 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 200 0 0 {name=M7 l=2u w=6u ng=3 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 170 0 1 {name=l25 lab=NA}
C {lab_pin.sym} 380 200 0 0 {name=l26 lab=NA}
C {lab_pin.sym} 420 230 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 420 200 0 1 {name=l28 lab=VSS}
T {three units take the copy current} 450 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 200 0 0 {name=M8 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 170 0 1 {name=l29 lab=TAIL}
C {lab_pin.sym} 580 200 0 0 {name=l30 lab=NA}
C {lab_pin.sym} 620 230 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 620 200 0 1 {name=l32 lab=VSS}
T {one unit adds a third of it to the tail, k about 0.2%} 650 240 0 0 0.2 0.2 {}
