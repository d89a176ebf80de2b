v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -200 0 0 {name=p1 lab=INP}
C {ipin.sym} -400 -160 0 0 {name=p2 lab=INN}
C {ipin.sym} -400 -120 0 0 {name=p3 lab=VBP}
C {iopin.sym} -400 -60 0 0 {name=p4 lab=TRIMP}
C {iopin.sym} -400 -20 0 0 {name=p5 lab=TRIMN}
C {opin.sym} 1300 -200 0 0 {name=p6 lab=OUT}
C {iopin.sym} -400 40 0 0 {name=p7 lab=VSTORE}
C {iopin.sym} -400 80 0 0 {name=p8 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -450 0 0 {name=MT l=10u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -480 0 1 {name=l1 lab=VSTORE}
C {lab_pin.sym} -20 -450 0 0 {name=l2 lab=VBP}
C {lab_pin.sym} 20 -420 0 1 {name=l3 lab=TAIL}
C {lab_pin.sym} 20 -450 0 1 {name=l4 lab=VSTORE}
T {100 nA, 4x the bias diode} 60 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -200 -250 0 0 {name=M1 l=2u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -180 -280 0 1 {name=l5 lab=TAIL}
C {lab_pin.sym} -220 -250 0 0 {name=l6 lab=INP}
C {lab_pin.sym} -180 -220 0 1 {name=l7 lab=TRIMP}
C {lab_pin.sym} -180 -250 0 1 {name=l8 lab=TAIL}
T {weak inversion, 20 um2 for offset} -140 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -250 0 0 {name=M2 l=2u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -280 0 1 {name=l9 lab=TAIL}
C {lab_pin.sym} 180 -250 0 0 {name=l10 lab=INN}
C {lab_pin.sym} 220 -220 0 1 {name=l11 lab=TRIMN}
C {lab_pin.sym} 220 -250 0 1 {name=l12 lab=TAIL}
C {sg13g2_pr/sg13_hv_nmos.sym} -200 0 0 0 {name=M3 l=8u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -180 -30 0 1 {name=l13 lab=TRIMP}
C {lab_pin.sym} -220 0 0 0 {name=l14 lab=TRIMP}
C {lab_pin.sym} -180 30 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} -180 0 0 1 {name=l16 lab=VSS}
T {long mirror, low gm against the pair} -140 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 0 0 0 {name=M4 l=8u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l17 lab=TRIMN}
C {lab_pin.sym} 180 0 0 0 {name=l18 lab=TRIMP}
C {lab_pin.sym} 220 30 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 220 0 0 1 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 250 0 0 {name=MC1 l=1u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 220 0 1 {name=l21 lab=TRIMN}
C {lab_pin.sym} 180 250 0 0 {name=l22 lab=TRIMN}
C {lab_pin.sym} 220 280 0 1 {name=l23 lab=TRIMP}
C {lab_pin.sym} 220 250 0 1 {name=l24 lab=VSS}
T {limit the swing of TRIMN for a fast recovery, off at balance} 260 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -200 250 0 0 {name=MC2 l=1u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -180 220 0 1 {name=l25 lab=TRIMP}
C {lab_pin.sym} -220 250 0 0 {name=l26 lab=TRIMP}
C {lab_pin.sym} -180 280 0 1 {name=l27 lab=TRIMN}
C {lab_pin.sym} -180 250 0 1 {name=l28 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -250 0 0 {name=M6 l=10u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -280 0 1 {name=l29 lab=VSTORE}
C {lab_pin.sym} 580 -250 0 0 {name=l30 lab=VBP}
C {lab_pin.sym} 620 -220 0 1 {name=l31 lab=STAGE2}
C {lab_pin.sym} 620 -250 0 1 {name=l32 lab=VSTORE}
T {100 nA load} 660 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 0 0 0 {name=M5 l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l33 lab=STAGE2}
C {lab_pin.sym} 580 0 0 0 {name=l34 lab=TRIMN}
C {lab_pin.sym} 620 30 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 620 0 0 1 {name=l36 lab=VSS}
T {same current density as the mirror} 660 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -250 0 0 {name=M7 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -280 0 1 {name=l37 lab=VSTORE}
C {lab_pin.sym} 980 -250 0 0 {name=l38 lab=STAGE2}
C {lab_pin.sym} 1020 -220 0 1 {name=l39 lab=OUT}
C {lab_pin.sym} 1020 -250 0 1 {name=l40 lab=VSTORE}
T {drives COMP, its load and the hysteresis switch} 1060 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 0 0 0 {name=M8 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 1 {name=l41 lab=OUT}
C {lab_pin.sym} 980 0 0 0 {name=l42 lab=STAGE2}
C {lab_pin.sym} 1020 30 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 1020 0 0 1 {name=l44 lab=VSS}
