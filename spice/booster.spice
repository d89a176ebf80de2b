.include ../build/xschem/booster_charge_comp.spice
.include ../build/xschem/booster_diode_comp.spice

.subckt booster GENP GENN CA1T CA2B CA2T CA3B CA3T CA4B CA4T CB1T CB2B CB2T CB3B CB3T CB4B CB4T VSTORE VSS

* PIN BIAS
* Nothing conducts at a zero crossing, so a few tenths of a microamp of leakage drag the
* floating coil below ground. 200 kOhm from each pin holds it and costs about 6 uA of
* generator current at the peak.
XRBIASP GENP VSS VSS rhigh w=0.5e-6 l=68e-6 m=1 b=0
XRBIASN GENN VSS VSS rhigh w=0.5e-6 l=68e-6 m=1 b=0

* PIN CLAMPS
* Near each zero crossing neither NMOS clamp conducts, and stack onsets drag the low pin. With
* ideal clamps the drag peaked at 7 uA at 0 C and 57 uA at 70 C (1.5 V amplitude, limiter
* holding). 55 minimum units hold -0.3 V up to 108 uA at ss and 0 C, twice the worst drag, and
* leak 0.84 uA at 1.6 V and 70 C, from the generator only. The array is one instance with Nx,
* because the model's series resistance falls with Nx and not with the unit area, and never
* from VSTORE, since the kit's Schottky leaks 22 uA at 3 V for 10 x 10 um.
XDCLAMPP VSS GENP VSS schottky_nbl1 l=1u w=0.3u Nx=55 Ny=1
XDCLAMPN VSS GENN VSS schottky_nbl1 l=1u w=0.3u Nx=55 Ny=1

* BRANCH A
XMCLAMPA GENN GENP VSS VSS sg13_hv_nmos w=400u l=0.45u ng=40 as=136p ad=136p ps=827u pd=827u ; carries the other branch's stack current, 25 Ohm at 1 V drive
XMBOTA2 CA2B GENP GENN VSS sg13_hv_nmos w=400u l=0.45u ng=40 as=136p ad=136p ps=827u pd=827u ; the pins reach only 0.75 V at ss and 0 C, where 100u let the stack stall near 2.1 V
XMBOTA3 CA3B GENP GENN VSS sg13_hv_nmos w=400u l=0.45u ng=40 as=136p ad=136p ps=827u pd=827u
XMBOTA4 CA4B GENP GENN VSS sg13_hv_nmos w=400u l=0.45u ng=40 as=136p ad=136p ps=827u pd=827u

* charge switches
XMCHGA1 GENP GATE_A CA1T CA1T sg13_hv_pmos w=200u l=0.45u ng=20 as=68p ad=68p ps=414u pd=414u ; 165 Ohm at 1 V, small beside the 1 kOhm source
XMCHGA2 GENP GATE_A CA2T CA2T sg13_hv_pmos w=200u l=0.45u ng=20 as=68p ad=68p ps=414u pd=414u
XMCHGA3 GENP GATE_A CA3T CA3T sg13_hv_pmos w=200u l=0.45u ng=20 as=68p ad=68p ps=414u pd=414u
XMCHGA4L GENP GATE_A MID_A MID_A sg13_hv_pmos w=300u l=0.45u ng=30 as=102p ad=102p ps=620u pd=620u ; top path split in two, each blocks under 3 V
XMCHGA4U MID_A UPPER_A CA4T CA4T sg13_hv_pmos w=300u l=0.45u ng=30 as=102p ad=102p ps=620u pd=620u
XMMIDA MID_A GENP CA2T CA2T sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMGUPA UPPER_A CA2T CA4T CA4T sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMGDNHA UPPER_A CA2T LOWER_A VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; cascode from the stack middle, neither device sees the whole stack
XMGDNLA LOWER_A GENP GENN VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* reverse blocking
XcompA CA1T GENP CHARGE_A VSS booster_charge_comp
XMCHOFFA CHARGE_A GENN VSS VSS sg13_hv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMGAUPA GATE_A CHARGE_A CA3T CA3T sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMGADNA GATE_A CHARGE_A VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* series switches
XMSERA1 CA1T SERIES_A CA2B CA1T sg13_hv_pmos w=100u l=0.45u ng=10 as=34p ad=34p ps=207u pd=207u ; driven by the cap top, 100 Ohm each
XMSERA2 CA2T SERIES_A CA3B CA2T sg13_hv_pmos w=100u l=0.45u ng=10 as=34p ad=34p ps=207u pd=207u
XMSERA3 CA3T SERIES_A CA4B CA3T sg13_hv_pmos w=100u l=0.45u ng=10 as=34p ad=34p ps=207u pd=207u
XMSPINA SERIES_A GENN GENP SERIES_A sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMSOTHA SERIES_A GENN CB1T CB1T sg13_hv_pmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMSHOLDA SERIES_A GENP CA1T CA1T sg13_hv_pmos w=0.3u l=40u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; under 0.1 uA while stacked
XMSDNA SERIES_A GENN VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* output rectifier
* The comparator holds the switch at a 15 to 25 mV drop, so 120 Ohm carries the 120 uA peak.
* The small gate lets the comparator close it sooner at a stack onset. With 200u the top ran
* up to 145 mV past VSTORE there under the limiter, and the upper gate net reached 3.60 V.
XMOUTA CA4T OUT_A VSTORE VSTORE sg13_hv_pmos w=50u l=0.45u ng=5 as=17p ad=17p ps=103.4u pd=103.4u ; 120 Ohm with the gate at ground
XdiodeA CA4T VSTORE OUT_A CA2B VSS booster_diode_comp

* inner clamps
* Capacitive drag through the charge switches takes the bottom plates, the top-gate net and the
* charge-gate net below ground at start-up and at ss and 0 C. Ideal clamps there carried at most
* 3.7 uA on a plate and 0.9 uA on a gate at 0 C. 10 units hold -0.3 V to 20 uA and 2 units to
* 4 uA at ss and 0 C. At 70 C they leak 1.8 uA at 3 V and 1.1 uA at 3.6 V, from the stack.
XDPLATEA2 VSS CA2B VSS schottky_nbl1 l=1u w=0.3u Nx=10 Ny=1
XDPLATEA3 VSS CA3B VSS schottky_nbl1 l=1u w=0.3u Nx=10 Ny=1
XDPLATEA4 VSS CA4B VSS schottky_nbl1 l=1u w=0.3u Nx=10 Ny=1
XDUPPERA VSS UPPER_A VSS schottky_nbl1 l=1u w=0.3u Nx=2 Ny=1
XDGATEA VSS GATE_A VSS schottky_nbl1 l=1u w=0.3u Nx=2 Ny=1

* wire loads on the long gate nets
XwA1 CHARGE_A VSS cparasitic c=20f
XwA2 GATE_A VSS cparasitic c=20f
XwA3 UPPER_A VSS cparasitic c=20f
XwA4 MID_A VSS cparasitic c=20f
XwA5 SERIES_A VSS cparasitic c=20f
XwA6 OUT_A VSS cparasitic c=20f

* BRANCH B
XMCLAMPB GENP GENN VSS VSS sg13_hv_nmos w=400u l=0.45u ng=40 as=136p ad=136p ps=827u pd=827u ; carries the other branch's stack current, 25 Ohm at 1 V drive
XMBOTB2 CB2B GENN GENP VSS sg13_hv_nmos w=400u l=0.45u ng=40 as=136p ad=136p ps=827u pd=827u ; the pins reach only 0.75 V at ss and 0 C, where 100u let the stack stall near 2.1 V
XMBOTB3 CB3B GENN GENP VSS sg13_hv_nmos w=400u l=0.45u ng=40 as=136p ad=136p ps=827u pd=827u
XMBOTB4 CB4B GENN GENP VSS sg13_hv_nmos w=400u l=0.45u ng=40 as=136p ad=136p ps=827u pd=827u

* charge switches
XMCHGB1 GENN GATE_B CB1T CB1T sg13_hv_pmos w=200u l=0.45u ng=20 as=68p ad=68p ps=414u pd=414u ; 165 Ohm at 1 V, small beside the 1 kOhm source
XMCHGB2 GENN GATE_B CB2T CB2T sg13_hv_pmos w=200u l=0.45u ng=20 as=68p ad=68p ps=414u pd=414u
XMCHGB3 GENN GATE_B CB3T CB3T sg13_hv_pmos w=200u l=0.45u ng=20 as=68p ad=68p ps=414u pd=414u
XMCHGB4L GENN GATE_B MID_B MID_B sg13_hv_pmos w=300u l=0.45u ng=30 as=102p ad=102p ps=620u pd=620u ; top path split in two, each blocks under 3 V
XMCHGB4U MID_B UPPER_B CB4T CB4T sg13_hv_pmos w=300u l=0.45u ng=30 as=102p ad=102p ps=620u pd=620u
XMMIDB MID_B GENN CB2T CB2T sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMGUPB UPPER_B CB2T CB4T CB4T sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMGDNHB UPPER_B CB2T LOWER_B VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; cascode from the stack middle, neither device sees the whole stack
XMGDNLB LOWER_B GENN GENP VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* reverse blocking
XcompB CB1T GENN CHARGE_B VSS booster_charge_comp
XMCHOFFB CHARGE_B GENP VSS VSS sg13_hv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMGAUPB GATE_B CHARGE_B CB3T CB3T sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMGADNB GATE_B CHARGE_B VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* series switches
XMSERB1 CB1T SERIES_B CB2B CB1T sg13_hv_pmos w=100u l=0.45u ng=10 as=34p ad=34p ps=207u pd=207u ; driven by the cap top, 100 Ohm each
XMSERB2 CB2T SERIES_B CB3B CB2T sg13_hv_pmos w=100u l=0.45u ng=10 as=34p ad=34p ps=207u pd=207u
XMSERB3 CB3T SERIES_B CB4B CB3T sg13_hv_pmos w=100u l=0.45u ng=10 as=34p ad=34p ps=207u pd=207u
XMSPINB SERIES_B GENP GENN SERIES_B sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMSOTHB SERIES_B GENP CA1T CA1T sg13_hv_pmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMSHOLDB SERIES_B GENN CB1T CB1T sg13_hv_pmos w=0.3u l=40u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; under 0.1 uA while stacked
XMSDNB SERIES_B GENP VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* output rectifier
XMOUTB CB4T OUT_B VSTORE VSTORE sg13_hv_pmos w=50u l=0.45u ng=5 as=17p ad=17p ps=103.4u pd=103.4u ; 120 Ohm with the gate at ground
XdiodeB CB4T VSTORE OUT_B CB2B VSS booster_diode_comp

* inner clamps
XDPLATEB2 VSS CB2B VSS schottky_nbl1 l=1u w=0.3u Nx=10 Ny=1
XDPLATEB3 VSS CB3B VSS schottky_nbl1 l=1u w=0.3u Nx=10 Ny=1
XDPLATEB4 VSS CB4B VSS schottky_nbl1 l=1u w=0.3u Nx=10 Ny=1
XDUPPERB VSS UPPER_B VSS schottky_nbl1 l=1u w=0.3u Nx=2 Ny=1
XDGATEB VSS GATE_B VSS schottky_nbl1 l=1u w=0.3u Nx=2 Ny=1

* wire loads on the long gate nets
XwB1 CHARGE_B VSS cparasitic c=20f
XwB2 GATE_B VSS cparasitic c=20f
XwB3 UPPER_B VSS cparasitic c=20f
XwB4 MID_B VSS cparasitic c=20f
XwB5 SERIES_B VSS cparasitic c=20f
XwB6 OUT_B VSS cparasitic c=20f
.ends
