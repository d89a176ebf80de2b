.include ../build/xschem/ldo_bias.spice
.include ../build/xschem/ldo_ota.spice
.include ../build/xschem/ldo_sag.spice
.include ../build/xschem/ldo_surge.spice

.subckt ldo VSW VREF SW_ON VOUT VSS

* PASS DEVICE AND COMPENSATION
XMP VOUT GATE VSW VSW sg13_hv_pmos w=400u l=0.5u ng=40 as=79p ad=76p ps=435.8u pd=415.2u ; 500 uA at about 0.8 V, weak inversion at the bleed current
XCC GATE VOUT cap_cmim w=51.6u l=51.6u ; 4 pF, crossover about 0.6 of the output pole at no load (10 to 13 kHz), 0.3 MHz at 500 uA
XRB VOUT VSS VSS rppd w=0.5u l=467u ; 240 kOhm bleed, 5 uA minimum load
Xw1 GATE VSS cparasitic c=20f ; gate route across the pass array

* SENSE LINE
* The feedback reaches the amplifiers through its own resistor, so a testbench can inject
* in series with the loop across it.
XRF VOUT FB VSS rppd w=0.5u l=3.9u ; 2 kOhm
Xw2 FB VSS cparasitic c=5f ; sense route from the output pin

* HOLD AND SOFT START
XMH GATE SW_ON VSW VSW sg13_hv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; holds the gate at VSW against the Miller cap while VSW jumps
XMI1 SWN SW_ON VSW VSW sg13_hv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMI2 SWN SW_ON VSS VSS sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS SS SWN VSS VSS sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; empties 10 pF in well under a microsecond
XRS VREF SS VSS rhigh w=0.5u l=1000u ; 3.0 MOhm with 10 pF, tau 30 us, VOUT within 2% about 140 us after SW_ON (210 us at ss_cold)
XCS SS VSS cap_cmim w=81.6u l=81.6u ; 10 pF
Xw3 SS VSS cparasitic c=5f ; reference route to three amplifiers

* AMPLIFIERS
* The first stage's tail is a fixed 10 nA plus about 0.2% of the pass current, taken from a
* 1/200 copy of the pass device inside ldo_ota, so its crossover follows the output pole.
* The sag and surge paths are off in steady state and drive the gate once FB is about 9 mV
* below or above SS (inside the 2% band). Their thresholds come from the ratio of their input
* pairs, about 1.4 and 0.9 mV sigma of offset, and the first stage's offset is about 1.4 mV.
XB VSW VREF NB PB VSS ldo_bias
XA VSW FB SS NB GATE VSS ldo_ota
XD VSW FB SS PB GATE VSS SAG_SENSE ldo_sag
XU VSW FB SS NB GATE VSS SURGE_SENSE ldo_surge

* RATE FEEDBACK
* At light load the loop through either transient path is close to a double integrator (path
* current into the gate, pass current into 1 nF). Undamped, a kick runs on until VOUT passes
* the other path's trip point, and the two paths can trade kicks for as long as the load stays
* light (doc/failures.rst). A capacitor from FB into each path's reference-side mirror diode
* subtracts the rate of rise of FB from the sag drive and adds it to the surge drive, so each
* kick ends early and a fast fall or rise of VOUT starts its path sooner; at rest it carries
* no current.
XCD SAG_SENSE FB cap_cmim w=63.2u l=63.2u ; 6 pF, about 0.12 uA of the 0.4 uA sag tail at 20 mV/us
XCU SURGE_SENSE FB cap_cmim w=63.2u l=63.2u ; 6 pF, the same rate gain into the 0.3 uA surge tail
Xw4 SAG_SENSE VSS cparasitic c=5f ; route to the sag path
Xw5 SURGE_SENSE VSS cparasitic c=5f ; route to the surge path

.ends
