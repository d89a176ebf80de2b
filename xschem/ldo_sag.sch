v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -200 0 0 {name=p1 lab=VSW}
C {ipin.sym} -300 -160 0 0 {name=p2 lab=FB}
C {ipin.sym} -300 -120 0 0 {name=p3 lab=REF}
C {ipin.sym} -300 -80 0 0 {name=p4 lab=PBIAS}
C {opin.sym} -300 -40 0 0 {name=p5 lab=GATE}
C {iopin.sym} -300 0 0 0 {name=p6 lab=VSS}
C {iopin.sym} -300 40 0 0 {name=p7 lab=SENSE}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=M1 l=4u w=24u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=TAIL}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=REF}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=SENSE}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSW}
T {six 4u/4u units on REF} 50 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 0 0 0 {name=M2 l=4u w=20u ng=5 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l5 lab=TAIL}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=FB}
C {lab_pin.sym} 220 30 0 1 {name=l7 lab=DRIVE}
C {lab_pin.sym} 220 0 0 1 {name=l8 lab=VSW}
T {five units on FB, overtakes REF about 9 mV low} 250 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 0 0 0 {name=M3 l=2u w=8u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l9 lab=VSW}
C {lab_pin.sym} 380 0 0 0 {name=l10 lab=PBIAS}
C {lab_pin.sym} 420 30 0 1 {name=l11 lab=TAIL}
C {lab_pin.sym} 420 0 0 1 {name=l12 lab=VSW}
T {eight PBIAS units, about 0.4 uA} 450 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 0 0 0 {name=M4 l=8u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l13 lab=SENSE}
C {lab_pin.sym} 580 0 0 0 {name=l14 lab=SENSE}
C {lab_pin.sym} 620 30 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 620 0 0 1 {name=l16 lab=VSS}
T {mirror of the REF side} 650 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 200 0 0 {name=M5 l=8u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l17 lab=DRIVE}
C {lab_pin.sym} -20 200 0 0 {name=l18 lab=SENSE}
C {lab_pin.sym} 20 230 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 20 200 0 1 {name=l20 lab=VSS}
T {holds DRIVE at VSS while REF leads} 50 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 200 0 0 {name=M7 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 170 0 1 {name=l21 lab=DRIVE}
C {lab_pin.sym} 180 200 0 0 {name=l22 lab=DRIVE}
C {lab_pin.sym} 220 230 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 220 200 0 1 {name=l24 lab=VSS}
T {takes the excess of FB over REF} 250 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 200 0 0 {name=M8 l=0.5u w=5u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 170 0 1 {name=l25 lab=GATE}
C {lab_pin.sym} 380 200 0 0 {name=l26 lab=DRIVE}
C {lab_pin.sym} 420 230 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 420 200 0 1 {name=l28 lab=VSS}
T {five times M7, about 2 uA at full drive} 450 240 0 0 0.2 0.2 {}
