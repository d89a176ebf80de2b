v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=CAP}
C {ipin.sym} -400 -240 0 0 {name=p2 lab=PIN}
C {opin.sym} -400 -180 0 0 {name=p3 lab=CHARGE}
C {iopin.sym} -400 -120 0 0 {name=p4 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -100 0 0 {name=M1 l=1u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -130 0 1 {name=l1 lab=CAP}
C {lab_pin.sym} -20 -100 0 0 {name=l2 lab=SENSE}
C {lab_pin.sym} 20 -70 0 1 {name=l3 lab=SENSE}
C {lab_pin.sym} 20 -100 0 1 {name=l4 lab=CAP}
T {matched pair, 8 um2 each. The sense node keeps the last phase's level, and at 16 um2 it let go too late at ss and 0 C} 50 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 -100 0 0 {name=M2 l=1u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -130 0 1 {name=l5 lab=PIN}
C {lab_pin.sym} 480 -100 0 0 {name=l6 lab=SENSE}
C {lab_pin.sym} 520 -70 0 1 {name=l7 lab=CHARGE}
C {lab_pin.sym} 520 -100 0 1 {name=l8 lab=PIN}
T {matched pair} 550 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 -100 0 0 {name=M3 l=40u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -130 0 1 {name=l9 lab=SENSE}
C {lab_pin.sym} 980 -100 0 0 {name=l10 lab=PIN}
C {lab_pin.sym} 1020 -70 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 1020 -100 0 1 {name=l12 lab=VSS}
T {two sense units against three output units, so the switches close only once the pin leads the cap by 15 to 30 mV, about seven sigma of the offset} 1050 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 150 0 0 {name=M4 l=40u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 120 0 1 {name=l13 lab=SENSE}
C {lab_pin.sym} -20 150 0 0 {name=l14 lab=PIN}
C {lab_pin.sym} 20 180 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 20 150 0 1 {name=l16 lab=VSS}
T {sense unit} 50 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 150 0 0 {name=M5 l=40u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 520 120 0 1 {name=l17 lab=CHARGE}
C {lab_pin.sym} 480 150 0 0 {name=l18 lab=PIN}
C {lab_pin.sym} 520 180 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 520 150 0 1 {name=l20 lab=VSS}
T {output unit, 24 um2 for matching} 550 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 150 0 0 {name=M6 l=40u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 120 0 1 {name=l21 lab=CHARGE}
C {lab_pin.sym} 980 150 0 0 {name=l22 lab=PIN}
C {lab_pin.sym} 1020 180 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 1020 150 0 1 {name=l24 lab=VSS}
T {output unit} 1050 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 400 0 0 {name=M7 l=40u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l25 lab=CHARGE}
C {lab_pin.sym} -20 400 0 0 {name=l26 lab=PIN}
C {lab_pin.sym} 20 430 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 20 400 0 1 {name=l28 lab=VSS}
T {output unit} 50 440 0 0 0.2 0.2 {}
