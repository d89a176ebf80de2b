v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -200 0 0 {name=p1 lab=VREF}
C {opin.sym} -400 -160 0 0 {name=p2 lab=VBP}
C {opin.sym} -400 -120 0 0 {name=p3 lab=IREF}
C {iopin.sym} -400 -80 0 0 {name=p4 lab=VSTORE}
C {iopin.sym} -400 -40 0 0 {name=p5 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -300 0 0 {name=MD l=10u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -330 0 1 {name=l1 lab=VSTORE}
C {lab_pin.sym} -20 -300 0 0 {name=l2 lab=VBP}
C {lab_pin.sym} 20 -270 0 1 {name=l3 lab=VBP}
C {lab_pin.sym} 20 -300 0 1 {name=l4 lab=VSTORE}
T {25 nA unit} 60 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -300 0 0 {name=MR l=10u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -330 0 1 {name=l5 lab=VSTORE}
C {lab_pin.sym} 380 -300 0 0 {name=l6 lab=VBP}
C {lab_pin.sym} 420 -270 0 1 {name=l7 lab=IREF}
C {lab_pin.sym} 420 -300 0 1 {name=l8 lab=VSTORE}
T {feeds the trim reference} 460 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -150 0 0 {name=MB l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -180 0 1 {name=l9 lab=VBP}
C {lab_pin.sym} -20 -150 0 0 {name=l10 lab=VREF}
C {lab_pin.sym} 20 -120 0 1 {name=l11 lab=SOURCE}
C {lab_pin.sym} 20 -150 0 1 {name=l12 lab=VSS}
T {about 0.5 V across the resistor} 60 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 100 0 0 {name=RB1 w=0.5e-6 l=800e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 70 0 1 {name=l13 lab=SOURCE}
C {lab_pin.sym} 0 130 0 1 {name=l14 lab=R1}
T {20 MOhm in all} 40 90 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 150 100 0 0 {name=RB2 w=0.5e-6 l=800e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 150 70 0 1 {name=l15 lab=R1}
C {lab_pin.sym} 150 130 0 1 {name=l16 lab=R2}
C {sg13g2_pr/rhigh.sym} 300 100 0 0 {name=RB3 w=0.5e-6 l=800e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 70 0 1 {name=l17 lab=R2}
C {lab_pin.sym} 300 130 0 1 {name=l18 lab=R3}
C {sg13g2_pr/rhigh.sym} 450 100 0 0 {name=RB4 w=0.5e-6 l=800e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 450 70 0 1 {name=l19 lab=R3}
C {lab_pin.sym} 450 130 0 1 {name=l20 lab=R4}
C {sg13g2_pr/rhigh.sym} 600 100 0 0 {name=RB5 w=0.5e-6 l=800e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 70 0 1 {name=l21 lab=R4}
C {lab_pin.sym} 600 130 0 1 {name=l22 lab=R5}
C {sg13g2_pr/rhigh.sym} 750 100 0 0 {name=RB6 w=0.5e-6 l=800e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 750 70 0 1 {name=l23 lab=R5}
C {lab_pin.sym} 750 130 0 1 {name=l24 lab=R6}
C {sg13g2_pr/rhigh.sym} 900 100 0 0 {name=RB7 w=0.5e-6 l=800e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 70 0 1 {name=l25 lab=R6}
C {lab_pin.sym} 900 130 0 1 {name=l26 lab=R7}
C {sg13g2_pr/rhigh.sym} 1050 100 0 0 {name=RB8 w=0.5e-6 l=800e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1050 70 0 1 {name=l27 lab=R7}
C {lab_pin.sym} 1050 130 0 1 {name=l28 lab=VSS}
