v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=VSTORE}
C {ipin.sym} -400 -360 0 0 {name=p2 lab=VOUT}
C {ipin.sym} -400 -320 0 0 {name=p3 lab=VREF}
C {ipin.sym} -400 -280 0 0 {name=p4 lab=ON}
C {opin.sym} 1400 -240 0 0 {name=p5 lab=LOW}
C {iopin.sym} -400 -200 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -300 0 0 {name=MK l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -330 0 1 {name=l1 lab=VSTORE}
C {lab_pin.sym} -20 -300 0 0 {name=l2 lab=ON}
C {lab_pin.sym} 20 -270 0 1 {name=l3 lab=PD}
C {lab_pin.sym} 20 -300 0 1 {name=l4 lab=VSTORE}
T {parks the mirror off while the switch is open} 50 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -100 0 0 {name=MB l=20u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -130 0 1 {name=l5 lab=VSTORE}
C {lab_pin.sym} -20 -100 0 0 {name=l6 lab=PD}
C {lab_pin.sym} 20 -70 0 1 {name=l7 lab=PD}
C {lab_pin.sym} 20 -100 0 1 {name=l8 lab=VSTORE}
T {long mirror in strong inversion: the tail copy sets the 0.2 V step} 50 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 100 0 0 {name=MEN l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 1 {name=l9 lab=PD}
C {lab_pin.sym} -20 100 0 0 {name=l10 lab=ON}
C {lab_pin.sym} 20 130 0 1 {name=l11 lab=FD}
C {lab_pin.sym} 20 100 0 1 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 300 0 0 {name=MF l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l13 lab=FD}
C {lab_pin.sym} -20 300 0 0 {name=l14 lab=VREF}
C {lab_pin.sym} 20 330 0 1 {name=l15 lab=FS}
C {lab_pin.sym} 20 300 0 1 {name=l16 lab=VSS}
T {follower puts VREF minus one VGS, about 0.45 V, across RB1 to RB9: about 70 nA} 50 340 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 500 0 0 {name=RB1 w=0.5e-6 l=220e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 470 0 1 {name=l17 lab=FS}
C {lab_pin.sym} 0 530 0 1 {name=l18 lab=B1}
T {9 units of 0.71 MOhm} 30 540 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 100 500 0 0 {name=RB2 w=0.5e-6 l=220e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 470 0 1 {name=l19 lab=B1}
C {lab_pin.sym} 100 530 0 1 {name=l20 lab=B2}
C {sg13g2_pr/rhigh.sym} 200 500 0 0 {name=RB3 w=0.5e-6 l=220e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 470 0 1 {name=l21 lab=B2}
C {lab_pin.sym} 200 530 0 1 {name=l22 lab=B3}
C {sg13g2_pr/rhigh.sym} 300 500 0 0 {name=RB4 w=0.5e-6 l=220e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 470 0 1 {name=l23 lab=B3}
C {lab_pin.sym} 300 530 0 1 {name=l24 lab=B4}
C {sg13g2_pr/rhigh.sym} 400 500 0 0 {name=RB5 w=0.5e-6 l=220e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 470 0 1 {name=l25 lab=B4}
C {lab_pin.sym} 400 530 0 1 {name=l26 lab=B5}
C {sg13g2_pr/rhigh.sym} 500 500 0 0 {name=RB6 w=0.5e-6 l=220e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 470 0 1 {name=l27 lab=B5}
C {lab_pin.sym} 500 530 0 1 {name=l28 lab=B6}
C {sg13g2_pr/rhigh.sym} 600 500 0 0 {name=RB7 w=0.5e-6 l=220e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 470 0 1 {name=l29 lab=B6}
C {lab_pin.sym} 600 530 0 1 {name=l30 lab=B7}
C {sg13g2_pr/rhigh.sym} 700 500 0 0 {name=RB8 w=0.5e-6 l=220e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 470 0 1 {name=l31 lab=B7}
C {lab_pin.sym} 700 530 0 1 {name=l32 lab=B8}
C {sg13g2_pr/rhigh.sym} 800 500 0 0 {name=RB9 w=0.5e-6 l=220e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 470 0 1 {name=l33 lab=B8}
C {lab_pin.sym} 800 530 0 1 {name=l34 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 500 0 0 {name=MH l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 470 0 1 {name=l35 lab=B8}
C {lab_pin.sym} 880 500 0 0 {name=l36 lab=OK}
C {lab_pin.sym} 920 530 0 1 {name=l37 lab=VSS}
C {lab_pin.sym} 920 500 0 1 {name=l38 lab=VSS}
T {shorts one unit once released: 12% more bias, 25 mV of hysteresis} 950 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -300 0 0 {name=MT l=20u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -330 0 1 {name=l39 lab=VSTORE}
C {lab_pin.sym} 380 -300 0 0 {name=l40 lab=PD}
C {lab_pin.sym} 420 -270 0 1 {name=l41 lab=T}
C {lab_pin.sym} 420 -300 0 1 {name=l42 lab=VSTORE}
T {tail, same size as MB} 450 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 400 -100 0 0 {name=RO1 w=0.5e-6 l=220e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -130 0 1 {name=l43 lab=T}
C {lab_pin.sym} 400 -70 0 1 {name=l44 lab=O1}
T {8 units in the VOUT side source: trips at VOUT = VREF - 4/9 (VREF - VGS)} 430 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 500 -100 0 0 {name=RO2 w=0.5e-6 l=220e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 -130 0 1 {name=l45 lab=O1}
C {lab_pin.sym} 500 -70 0 1 {name=l46 lab=O2}
C {sg13g2_pr/rhigh.sym} 600 -100 0 0 {name=RO3 w=0.5e-6 l=220e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -130 0 1 {name=l47 lab=O2}
C {lab_pin.sym} 600 -70 0 1 {name=l48 lab=O3}
C {sg13g2_pr/rhigh.sym} 700 -100 0 0 {name=RO4 w=0.5e-6 l=220e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 -130 0 1 {name=l49 lab=O3}
C {lab_pin.sym} 700 -70 0 1 {name=l50 lab=O4}
C {sg13g2_pr/rhigh.sym} 800 -100 0 0 {name=RO5 w=0.5e-6 l=220e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 -130 0 1 {name=l51 lab=O4}
C {lab_pin.sym} 800 -70 0 1 {name=l52 lab=O5}
C {sg13g2_pr/rhigh.sym} 900 -100 0 0 {name=RO6 w=0.5e-6 l=220e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 -130 0 1 {name=l53 lab=O5}
C {lab_pin.sym} 900 -70 0 1 {name=l54 lab=O6}
C {sg13g2_pr/rhigh.sym} 1000 -100 0 0 {name=RO7 w=0.5e-6 l=220e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 -130 0 1 {name=l55 lab=O6}
C {lab_pin.sym} 1000 -70 0 1 {name=l56 lab=O7}
C {sg13g2_pr/rhigh.sym} 1100 -100 0 0 {name=RO8 w=0.5e-6 l=220e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1100 -130 0 1 {name=l57 lab=O7}
C {lab_pin.sym} 1100 -70 0 1 {name=l58 lab=S1}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 100 0 0 {name=M1 l=2u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 70 0 1 {name=l59 lab=S1}
C {lab_pin.sym} 380 100 0 0 {name=l60 lab=VOUT}
C {lab_pin.sym} 420 130 0 1 {name=l61 lab=UNDER}
C {lab_pin.sym} 420 100 0 1 {name=l62 lab=S1}
T {own well on its source, so no body effect} 450 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 100 0 0 {name=M2 l=2u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 70 0 1 {name=l63 lab=T}
C {lab_pin.sym} 580 100 0 0 {name=l64 lab=VREF}
C {lab_pin.sym} 620 130 0 1 {name=l65 lab=D2}
C {lab_pin.sym} 620 100 0 1 {name=l66 lab=T}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 300 0 0 {name=MN1 l=8u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 270 0 1 {name=l67 lab=D2}
C {lab_pin.sym} 380 300 0 0 {name=l68 lab=D2}
C {lab_pin.sym} 420 330 0 1 {name=l69 lab=VSS}
C {lab_pin.sym} 420 300 0 1 {name=l70 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 300 0 0 {name=MN2 l=8u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 270 0 1 {name=l71 lab=UNDER}
C {lab_pin.sym} 580 300 0 0 {name=l72 lab=D2}
C {lab_pin.sym} 620 330 0 1 {name=l73 lab=VSS}
C {lab_pin.sym} 620 300 0 1 {name=l74 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 -500 0 0 {name=ME1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 -530 0 1 {name=l75 lab=VSTORE}
C {lab_pin.sym} 1080 -500 0 0 {name=l76 lab=ON}
C {lab_pin.sym} 1120 -470 0 1 {name=l77 lab=OFF}
C {lab_pin.sym} 1120 -500 0 1 {name=l78 lab=VSTORE}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 -300 0 0 {name=ME2 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 -330 0 1 {name=l79 lab=OFF}
C {lab_pin.sym} 1080 -300 0 0 {name=l80 lab=ON}
C {lab_pin.sym} 1120 -270 0 1 {name=l81 lab=VSS}
C {lab_pin.sym} 1120 -300 0 1 {name=l82 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 -100 0 0 {name=MI1 l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 -130 0 1 {name=l83 lab=VOUT}
C {lab_pin.sym} 1080 -100 0 0 {name=l84 lab=OFF}
C {lab_pin.sym} 1120 -70 0 1 {name=l85 lab=NX}
C {lab_pin.sym} 1120 -100 0 1 {name=l86 lab=VOUT}
T {thick-oxide NOR on VOUT takes the VSTORE-level inputs, 1 um limits crowbar current} 1150 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 100 0 0 {name=MI2 l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 70 0 1 {name=l87 lab=NX}
C {lab_pin.sym} 1080 100 0 0 {name=l88 lab=UNDER}
C {lab_pin.sym} 1120 130 0 1 {name=l89 lab=OK}
C {lab_pin.sym} 1120 100 0 1 {name=l90 lab=VOUT}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 300 0 0 {name=MI3 l=1u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 270 0 1 {name=l91 lab=OK}
C {lab_pin.sym} 1080 300 0 0 {name=l92 lab=UNDER}
C {lab_pin.sym} 1120 330 0 1 {name=l93 lab=VSS}
C {lab_pin.sym} 1120 300 0 1 {name=l94 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 300 0 0 {name=MI4 l=1u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 270 0 1 {name=l95 lab=OK}
C {lab_pin.sym} 1280 300 0 0 {name=l96 lab=OFF}
C {lab_pin.sym} 1320 330 0 1 {name=l97 lab=VSS}
C {lab_pin.sym} 1320 300 0 1 {name=l98 lab=VSS}
T {forces reset while the switch is open, whatever the idle comparator gives} 1350 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -100 0 0 {name=MI5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -130 0 1 {name=l99 lab=VOUT}
C {lab_pin.sym} 1280 -100 0 0 {name=l100 lab=OK}
C {lab_pin.sym} 1320 -70 0 1 {name=l101 lab=LOW}
C {lab_pin.sym} 1320 -100 0 1 {name=l102 lab=VOUT}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 100 0 0 {name=MI6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 70 0 1 {name=l103 lab=LOW}
C {lab_pin.sym} 1280 100 0 0 {name=l104 lab=OK}
C {lab_pin.sym} 1320 130 0 1 {name=l105 lab=VSS}
C {lab_pin.sym} 1320 100 0 1 {name=l106 lab=VSS}
