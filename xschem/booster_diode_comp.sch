v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=TOP}
C {iopin.sym} -400 -240 0 0 {name=p2 lab=VSTORE}
C {opin.sym} -400 -180 0 0 {name=p3 lab=GATE}
C {ipin.sym} -400 -120 0 0 {name=p4 lab=EN}
C {iopin.sym} -400 -60 0 0 {name=p5 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -100 0 0 {name=M1 l=1u w=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -130 0 1 {name=l1 lab=TOP}
C {lab_pin.sym} -20 -100 0 0 {name=l2 lab=SENSE}
C {lab_pin.sym} 20 -70 0 1 {name=l3 lab=SENSE}
C {lab_pin.sym} 20 -100 0 1 {name=l4 lab=TOP}
T {matched pair, 16 um2 each, wide so the trip stays near n Vt ln 1.5 up to the highest enable} 50 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 -100 0 0 {name=M2 l=1u w=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -130 0 1 {name=l5 lab=VSTORE}
C {lab_pin.sym} 480 -100 0 0 {name=l6 lab=SENSE}
C {lab_pin.sym} 520 -70 0 1 {name=l7 lab=GATE}
C {lab_pin.sym} 520 -100 0 1 {name=l8 lab=VSTORE}
T {matched pair} 550 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 -100 0 0 {name=M3 l=32u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -130 0 1 {name=l9 lab=SENSE}
C {lab_pin.sym} 980 -100 0 0 {name=l10 lab=EN}
C {lab_pin.sym} 1020 -70 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 1020 -100 0 1 {name=l12 lab=VSS}
T {three sense units against two output units, so the gate falls only once the top leads VSTORE by 15 to 25 mV, about seven sigma of the offset} 1050 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 150 0 0 {name=M4 l=32u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 120 0 1 {name=l13 lab=SENSE}
C {lab_pin.sym} -20 150 0 0 {name=l14 lab=EN}
C {lab_pin.sym} 20 180 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 20 150 0 1 {name=l16 lab=VSS}
T {sense unit} 50 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 150 0 0 {name=M5 l=32u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 520 120 0 1 {name=l17 lab=SENSE}
C {lab_pin.sym} 480 150 0 0 {name=l18 lab=EN}
C {lab_pin.sym} 520 180 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 520 150 0 1 {name=l20 lab=VSS}
T {sense unit} 550 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 150 0 0 {name=M6 l=32u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 120 0 1 {name=l21 lab=SINK}
C {lab_pin.sym} 980 150 0 0 {name=l22 lab=EN}
C {lab_pin.sym} 1020 180 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 1020 150 0 1 {name=l24 lab=VSS}
T {output unit, 16 um2 for matching. The units draw from the stack top and VSTORE through a whole series phase, and at 5 Hz and 70 C twice this current kept the storage node near 3.3 V} 1050 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 400 0 0 {name=M7 l=32u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l25 lab=SINK}
C {lab_pin.sym} -20 400 0 0 {name=l26 lab=EN}
C {lab_pin.sym} 20 430 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 20 400 0 1 {name=l28 lab=VSS}
T {output unit} 50 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 400 0 0 {name=M8 l=1u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 520 370 0 1 {name=l29 lab=GATE}
C {lab_pin.sym} 480 400 0 0 {name=l30 lab=VSTORE}
C {lab_pin.sym} 520 430 0 1 {name=l31 lab=SINK}
C {lab_pin.sym} 520 400 0 1 {name=l32 lab=VSS}
T {cascode from VSTORE, holds the sink drains near 2.5 V} 550 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 400 0 0 {name=M9 l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 370 0 1 {name=l33 lab=VSTORE}
C {lab_pin.sym} 980 400 0 0 {name=l34 lab=TOP}
C {lab_pin.sym} 1020 430 0 1 {name=l35 lab=GATE}
C {lab_pin.sym} 1020 400 0 1 {name=l36 lab=VSTORE}
T {pulls the gate to VSTORE once the top falls a threshold below it, so the switch stays off while the sinks are off} 1050 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 650 0 0 {name=M10 l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 620 0 1 {name=l37 lab=VSS}
C {lab_pin.sym} -20 650 0 0 {name=l38 lab=SINK}
C {lab_pin.sym} 20 680 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 20 650 0 1 {name=l40 lab=VSS}
T {gate capacitance on SINK. The output units draw part of their channel charge from it when EN rises, and without this SINK jumped to 3.9 V at ff and 70 C} 50 690 0 0 0.2 0.2 {}
