.include ../build/xschem/loadswitch_up.spice
.include ../build/xschem/loadswitch_down.spice
.include ../build/xschem/loadswitch_por.spice

.subckt loadswitch VSTORE VSW VOUT VREF COMP HOLD CAL RST_N CAL_H CLOSED SW_ON COMP_L RSTN_L VSS

* UP-SHIFTERS
XUH HOLD HOLDB_U VSTORE VSS loadswitch_up
XUC CAL CALB_U VSTORE VSS loadswitch_up
XIH HOLD_U HOLDB_U VSTORE VSS hvinv
XIC CAL_U CALB_U VSTORE VSS hvinv

* TIMER BIAS
* On only while HOLD is up or still being released, so standby pays nothing for it.
XNB BIAS_ONB HOLD_U HOLD_D VSTORE VSS hvnor
XMBS BIAS_TOP BIAS_ONB VSTORE VSTORE sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMBP PGATE PGATE BIAS_TOP VSTORE sg13_hv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; mirror reference
XRB PGATE NGATE VSS rhigh w=0.5u l=1350u b=0 m=1 ; 4 MOhm, about 0.45 uA at 3 V
XMBN NGATE NGATE VSS VSS sg13_hv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMBK NGATE BIAS_ONB VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; parks the mirror off

* HOLD RELEASE DELAY
* Timing capacitors are thick-oxide gate capacitors, 4.3 fF/um2 and denser than MIM. The MIM
* model's 55 mOhm series resistor stalled the transient solver at every switch event.
* CAL must drop about 60 us before HOLD on any release, so the comparator settles on its real
* input before it takes the switch back.
XMDP DELAY HOLDB_U VSTORE VSTORE sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; fast precharge
XMDN DELAY NGATE VSS VSS sg13_hv_nmos w=0.5u l=8u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; about 60 nA sink
XMDK DELAY BIAS_ONB VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; finishes the discharge once the bias is off
XCD VSS DELAY VSS VSS sg13_hv_nmos w=24u l=24u ng=1 as=8.2p ad=8.2p ps=48.7u pd=48.7u ; gate capacitor, 2.4 pF
XSD HOLD_DB DELAY VSTORE VSS slowinv
XID HOLD_D HOLD_DB VSTORE VSS hvinv

* HOLD TIMEOUT
* A stopped clock would leave HOLD and CAL up and drain the storage node, so CAL is dropped
* about 1.5 ms after HOLD rose and HOLD about 60 us later.
XMTP TIMER PGATE BIAS_TOP VSTORE sg13_hv_pmos w=0.5u l=12u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; 1/48 of the reference, about 10 nA
XMTN TIMER HOLDB_U VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; reset while HOLD is low
XCT VSS TIMER VSS VSS sg13_hv_nmos w=60u l=65u ng=1 as=20p ad=20p ps=121u pd=121u ; gate capacitor, about 17 pF once inverted
XST EXPIREDB TIMER VSTORE VSS slowinv
XIT EXPIRED EXPIREDB VSTORE VSS hvinv

* LATE TIMEOUT
* A copy of the release delay started by the timeout, so the comparator settles on its real
* input before it takes the switch back. It has its own capacitor and reads only the timeout
* and the timer bias, so it adds no loop to the release delay.
XMLP LATE EXPIRED VSTORE VSTORE sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; holds the capacitor charged until the timeout
XMLN LATE NGATE VSS VSS sg13_hv_nmos w=0.5u l=8u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; about 60 nA sink, as the release delay
XCL VSS LATE VSS VSS sg13_hv_nmos w=24u l=24u ng=1 as=8.2p ad=8.2p ps=48.7u pd=48.7u ; gate capacitor, 2.4 pF
XSL LATE_EXP LATE VSTORE VSS slowinv

* GATED HOLD AND CAL
XNH HOLD_HB HOLD_D LATE_EXP VSTORE VSS hvnandn
XIHH HOLD_H HOLD_HB VSTORE VSS hvinv
XNC CAL_HB CAL_U EXPIRED VSTORE VSS hvnandn
XIHC CAL_H CAL_HB VSTORE VSS hvinv

* SWITCH DRIVER
* CLOSED is high whenever the switch is held closed, by COMP or by HOLD, and keeps the
* monitor's divider on its turn-off ratio.
XNS GATE_A COMP HOLD_H VSTORE VSS hvnor
XIS1 CLOSED GATE_A VSTORE VSS hvinv
XIS2 GATE CLOSED VSTORE VSS switchdriver
Xw1 GATE VSS cparasitic c=20f ; gate wiring across the switch
XMSW VSW GATE VSTORE VSTORE sg13_hv_pmos w=100u l=0.45u ng=20 as=17p ad=17p ps=120u pd=120u ; 5 mV drop at 500 uA and 2.7 V
XMSW2 VSW GATE VSTORE VSTORE sg13_hv_pmos w=100u l=0.45u ng=20 as=17p ad=17p ps=120u pd=120u
* SW_ON follows the closed switch by several microseconds, so the LDO has emptied its soft-start
* capacitor from the new VSW before it is enabled.
XMOP ON_DELAY GATE VSTORE VSTORE sg13_hv_pmos w=0.3u l=20u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u ; slow charge, about 0.3 uA
XMON ON_DELAY GATE VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; fast reset when the switch opens
XCO VSS ON_DELAY VSS VSS sg13_hv_nmos w=24u l=24u ng=1 as=8.2p ad=8.2p ps=48.7u pd=48.7u ; gate capacitor, 2.4 pF
XIO1 SW_ONB ON_DELAY VSTORE VSS slowinv
XIO2 SW_ON SW_ONB VSTORE VSS hvinv

* DOWN-SHIFTER
XDC COMP COMP_L VOUT VSS loadswitch_down

* POWER-ON RESET
* The detector compares VOUT with VREF less about 0.2 V and runs only while the switch is
* closed. With the switch open it holds LOW at VOUT, so every turn-on starts in reset.
XPOR VSTORE VOUT VREF SW_ON LOW VSS loadswitch_por
Xw2 LOW VSS cparasitic c=5f ; detector to the release RC

* RELEASE DELAY
XMP3 RAMP LOW VOUT VOUT sg13_lv_pmos w=0.15u l=40u ng=1 as=0.05p ad=0.05p ps=1u pd=1u ; slow charge of the release RC
XMP4 RAMP LOW VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XCP VSS RAMP VSS VSS sg13_lv_nmos w=21u l=21u ng=1 as=7.1p ad=7.1p ps=42.7u pd=42.7u ; gate capacitor, 5.4 pF, about 20 us after the detector trips
XMP5 PORB RAMP VOUT VOUT sg13_lv_pmos w=0.3u l=2u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
XMP6 PORB RAMP VSS VSS sg13_lv_nmos w=0.3u l=2u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u

* RESET OUTPUT
XMP7 RST_NB RST_N VOUT VSS lvinv
XMP8 RSTN_L PORB RST_NB VOUT VSS lvnor
.ends loadswitch

* VSTORE-DOMAIN GATES
.subckt hvinv Y A VDD VSS
XMP Y A VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMN Y A VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
.ends hvinv

.subckt switchdriver Y A VDD VSS
XMP Y A VDD VDD sg13_hv_pmos w=8u l=0.45u ng=2 as=1.36p ad=1.36p ps=10.7u pd=10.7u ; opens the switch in about 30 ns
XMN Y A VSS VSS sg13_hv_nmos w=0.3u l=10u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u ; closes it over about 1 us to limit the inrush into VSW
.ends switchdriver

* Long devices limit the crowbar current while a slow RC crosses the threshold.
.subckt slowinv Y A VDD VSS
XMP Y A VDD VDD sg13_hv_pmos w=0.3u l=10u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
XMN Y A VSS VSS sg13_hv_nmos w=0.3u l=10u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
.ends slowinv

.subckt hvnor Y A B VDD VSS
XMP1 MID A VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMP2 Y B MID VDD sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMN1 Y A VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN2 Y B VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
.ends hvnor

* Y = NOT (A AND NOT B)
.subckt hvnandn Y A B VDD VSS
XIB BB B VDD VSS hvinv
XMP1 Y A VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP2 Y BB VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMN1 Y A MID VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMN2 MID BB VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends hvnandn

* VOUT-DOMAIN GATES
.subckt lvinv Y A VDD VSS
XMP Y A VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN Y A VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
.ends lvinv

.subckt lvnor Y A B VDD VSS
XMP1 MID A VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP2 Y B MID VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMN1 Y A VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
XMN2 Y B VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
.ends lvnor
