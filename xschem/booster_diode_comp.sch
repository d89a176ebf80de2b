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
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -100 0 0 {name=M1 l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -130 0 1 {name=l1 lab=TOP}
C {lab_pin.sym} -20 -100 0 0 {name=l2 lab=SENSE}
C {lab_pin.sym} 20 -70 0 1 {name=l3 lab=SENSE}
C {lab_pin.sym} 20 -100 0 1 {name=l4 lab=TOP}
T {matched pair, long enough for a few mV of offset} 60 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -100 0 0 {name=M2 l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -130 0 1 {name=l5 lab=VSTORE}
C {lab_pin.sym} 280 -100 0 0 {name=l6 lab=SENSE}
C {lab_pin.sym} 320 -70 0 1 {name=l7 lab=GATE}
C {lab_pin.sym} 320 -100 0 1 {name=l8 lab=VSTORE}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 150 0 0 {name=M3 l=5u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 120 0 1 {name=l9 lab=SENSE}
C {lab_pin.sym} -20 150 0 0 {name=l10 lab=EN}
C {lab_pin.sym} 20 180 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 20 150 0 1 {name=l12 lab=VSS}
T {about 0.5 uA once the stack has formed, nothing while idle. 20u was too slow for the stack's rise, and the top overshot VSTORE} 60 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 150 0 0 {name=M4 l=5u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 120 0 1 {name=l13 lab=SINK}
C {lab_pin.sym} 280 150 0 0 {name=l14 lab=EN}
C {lab_pin.sym} 320 180 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 320 150 0 1 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 40 0 0 {name=M5 l=1u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 10 0 1 {name=l17 lab=GATE}
C {lab_pin.sym} 280 40 0 0 {name=l18 lab=VSTORE}
C {lab_pin.sym} 320 70 0 1 {name=l19 lab=SINK}
C {lab_pin.sym} 320 40 0 1 {name=l20 lab=VSS}
T {cascode from VSTORE, holds the sink drain near 2.5 V} 360 20 0 0 0.2 0.2 {}
