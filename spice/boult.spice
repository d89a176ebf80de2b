* CONTROLLER AND RAIL BUFFERS
* The controller is co-simulated in Icarus. Its bridges drive only gates, and every output reaches
* the analog blocks through two inverters on VOUT, so a dead rail reads as low.
.subckt railbuf IN OUT VOUT VSS
XMP1 MID IN VOUT VOUT sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum, drives one gate
XMN1 MID IN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
XMP2 OUT MID VOUT VOUT sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; drives a DAC switch or shifter
XMN2 OUT MID VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
.ends railbuf

* Each bridge output reaches its buffer through 20 kOhm into 100 fF (2 ns), a rounded edge in
* place of the bridge's straight 2 ns ramp. These two ideal parts stand for the controller's
* output stage, which is not drawn; they sit before the rail buffers, not between analog
* blocks. With them the ss_cold trim seeds that stopped at controller edges ran through; why
* the bare ramp stopped is a likely cause, not a shown one (doc/failures.rst, "Controller edges
* stopped the trim runs").
.subckt edge IN OUT VSS
R1 IN OUT 20k
C1 OUT VSS 100f
.ends edge

.subckt ctrl VOUT CLK RSTN_L COMP_L HOLD CAL TRIM_S TRIM_0 TRIM_1 TRIM_2 TRIM_3 TRIM_4 READY VSS
* One threshold at mid-rail. With two, a time point inside an edge hands the logic an unknown,
* and Verilog takes 0 to x and x to 1 as two edges.
Aread [CLK RSTN_L COMP_L] [clk_d rstn_d comp_d] reader
.model reader adc_bridge in_low=0.6 in_high=0.6

Acontrol [clk_d rstn_d comp_d] [hold_d cal_d sign_d trim0_d trim1_d trim2_d trim3_d trim4_d ready_d] controller
.model controller d_cosim simulation="ivlng" sim_args=["$ROOT/build/ctrl/boult_ctrl.vvp"]

Awrite [hold_d cal_d sign_d trim0_d trim1_d trim2_d trim3_d trim4_d ready_d]
+ [hold_a cal_a sign_a trim0_a trim1_a trim2_a trim3_a trim4_a ready_a] writer
.model writer dac_bridge out_low=0 out_high=1.2 t_rise=2n t_fall=2n

XE0 hold_a hold_e VSS edge
XE1 cal_a cal_e VSS edge
XE2 sign_a sign_e VSS edge
XE3 trim0_a trim0_e VSS edge
XE4 trim1_a trim1_e VSS edge
XE5 trim2_a trim2_e VSS edge
XE6 trim3_a trim3_e VSS edge
XE7 trim4_a trim4_e VSS edge
XE8 ready_a ready_e VSS edge
XB0 hold_e HOLD VOUT VSS railbuf
XB1 cal_e CAL VOUT VSS railbuf
XB2 sign_e TRIM_S VOUT VSS railbuf
XB3 trim0_e TRIM_0 VOUT VSS railbuf
XB4 trim1_e TRIM_1 VOUT VSS railbuf
XB5 trim2_e TRIM_2 VOUT VSS railbuf
XB6 trim3_e TRIM_3 VOUT VSS railbuf
XB7 trim4_e TRIM_4 VOUT VSS railbuf
XB8 ready_e READY VOUT VSS railbuf
.ends ctrl

* TOP LEVEL
.subckt boult GENP GENN CA1T CA2B CA2T CA3B CA3T CA4B CA4T CB1T CB2B CB2T CB3B CB3T CB4B CB4T
+ VSTORE VREF VOUT CLK RST_N READY VSS
XBOOST GENP GENN CA1T CA2B CA2T CA3B CA3T CA4B CA4T CB1T CB2B CB2T CB3B CB3T CB4B CB4T VSTORE VSS booster
XLIMIT VSTORE VREF VSS limiter
XMON VSTORE VREF CAL_H CLOSED TRIM_S TRIM_0 TRIM_1 TRIM_2 TRIM_3 TRIM_4 COMP VSS monitor
XSW VSTORE VSW VOUT VREF COMP HOLD CAL RST_N CAL_H CLOSED SW_ON COMP_L RSTN_L VSS loadswitch
XLDO VSW VREF SW_ON VOUT VSS ldo
XCTRL VOUT CLK RSTN_L COMP_L HOLD CAL TRIM_S TRIM_0 TRIM_1 TRIM_2 TRIM_3 TRIM_4 READY VSS ctrl

* WIRE LOADS
* Estimates for routes between blocks, about 0.1 fF/um.
Xw1 COMP VSS cparasitic c=20f
Xw2 CAL_H VSS cparasitic c=20f
Xw3 SW_ON VSS cparasitic c=20f
Xw4 VSW VSS cparasitic c=50f
Xw5 COMP_L VSS cparasitic c=10f
Xw6 RSTN_L VSS cparasitic c=10f
Xw7 HOLD VSS cparasitic c=10f
Xw8 CAL VSS cparasitic c=10f
Xw9 TRIM_S VSS cparasitic c=20f
Xw10 TRIM_0 VSS cparasitic c=20f
Xw11 TRIM_1 VSS cparasitic c=20f
Xw12 TRIM_2 VSS cparasitic c=20f
Xw13 TRIM_3 VSS cparasitic c=20f
Xw14 TRIM_4 VSS cparasitic c=20f
Xw15 CLOSED VSS cparasitic c=20f
.ends boult
