.include ../build/xschem/monitor_comp.spice
.include ../build/xschem/monitor_bias.spice

.subckt monitor VSTORE VREF CAL_H CLOSED TRIM_S TRIM_0 TRIM_1 TRIM_2 TRIM_3 TRIM_4 COMP VSS

* BIAS
Xbias VREF VBP VBN VSTORE VSS monitor_bias

* DIVIDER
* One instance per 190 kOhm unit, so every unit draws its own mismatch.
* 24 units below TAP, 7 in the hysteresis segment and 32 above.
XRB1 DB1 VSS VSS rhigh w=0.5u l=58.6u
XRB2 DB2 DB1 VSS rhigh w=0.5u l=58.6u
XRB3 DB3 DB2 VSS rhigh w=0.5u l=58.6u
XRB4 DB4 DB3 VSS rhigh w=0.5u l=58.6u
XRB5 DB5 DB4 VSS rhigh w=0.5u l=58.6u
XRB6 DB6 DB5 VSS rhigh w=0.5u l=58.6u
XRB7 DB7 DB6 VSS rhigh w=0.5u l=58.6u
XRB8 DB8 DB7 VSS rhigh w=0.5u l=58.6u
XRB9 DB9 DB8 VSS rhigh w=0.5u l=58.6u
XRB10 DB10 DB9 VSS rhigh w=0.5u l=58.6u
XRB11 DB11 DB10 VSS rhigh w=0.5u l=58.6u
XRB12 DB12 DB11 VSS rhigh w=0.5u l=58.6u
XRB13 DB13 DB12 VSS rhigh w=0.5u l=58.6u
XRB14 DB14 DB13 VSS rhigh w=0.5u l=58.6u
XRB15 DB15 DB14 VSS rhigh w=0.5u l=58.6u
XRB16 DB16 DB15 VSS rhigh w=0.5u l=58.6u
XRB17 DB17 DB16 VSS rhigh w=0.5u l=58.6u
XRB18 DB18 DB17 VSS rhigh w=0.5u l=58.6u
XRB19 DB19 DB18 VSS rhigh w=0.5u l=58.6u
XRB20 DB20 DB19 VSS rhigh w=0.5u l=58.6u
XRB21 DB21 DB20 VSS rhigh w=0.5u l=58.6u
XRB22 DB22 DB21 VSS rhigh w=0.5u l=58.6u
XRB23 DB23 DB22 VSS rhigh w=0.5u l=58.6u
XRB24 TAP DB23 VSS rhigh w=0.5u l=58.6u

XRH1 DH1 TAP VSS rhigh w=0.5u l=58.6u
XRH2 DH2 DH1 VSS rhigh w=0.5u l=58.6u
XRH3 DH3 DH2 VSS rhigh w=0.5u l=58.6u
XRH4 DH4 DH3 VSS rhigh w=0.5u l=58.6u
XRH5 DH5 DH4 VSS rhigh w=0.5u l=58.6u
XRH6 DH6 DH5 VSS rhigh w=0.5u l=58.6u
XRH7 HYST DH6 VSS rhigh w=0.5u l=58.6u

XRT1 DT1 HYST VSS rhigh w=0.5u l=58.6u
XRT2 DT2 DT1 VSS rhigh w=0.5u l=58.6u
XRT3 DT3 DT2 VSS rhigh w=0.5u l=58.6u
XRT4 DT4 DT3 VSS rhigh w=0.5u l=58.6u
XRT5 DT5 DT4 VSS rhigh w=0.5u l=58.6u
XRT6 DT6 DT5 VSS rhigh w=0.5u l=58.6u
XRT7 DT7 DT6 VSS rhigh w=0.5u l=58.6u
XRT8 DT8 DT7 VSS rhigh w=0.5u l=58.6u
XRT9 DT9 DT8 VSS rhigh w=0.5u l=58.6u
XRT10 DT10 DT9 VSS rhigh w=0.5u l=58.6u
XRT11 DT11 DT10 VSS rhigh w=0.5u l=58.6u
XRT12 DT12 DT11 VSS rhigh w=0.5u l=58.6u
XRT13 DT13 DT12 VSS rhigh w=0.5u l=58.6u
XRT14 DT14 DT13 VSS rhigh w=0.5u l=58.6u
XRT15 DT15 DT14 VSS rhigh w=0.5u l=58.6u
XRT16 DT16 DT15 VSS rhigh w=0.5u l=58.6u
XRT17 DT17 DT16 VSS rhigh w=0.5u l=58.6u
XRT18 DT18 DT17 VSS rhigh w=0.5u l=58.6u
XRT19 DT19 DT18 VSS rhigh w=0.5u l=58.6u
XRT20 DT20 DT19 VSS rhigh w=0.5u l=58.6u
XRT21 DT21 DT20 VSS rhigh w=0.5u l=58.6u
XRT22 DT22 DT21 VSS rhigh w=0.5u l=58.6u
XRT23 DT23 DT22 VSS rhigh w=0.5u l=58.6u
XRT24 DT24 DT23 VSS rhigh w=0.5u l=58.6u
XRT25 DT25 DT24 VSS rhigh w=0.5u l=58.6u
XRT26 DT26 DT25 VSS rhigh w=0.5u l=58.6u
XRT27 DT27 DT26 VSS rhigh w=0.5u l=58.6u
XRT28 DT28 DT27 VSS rhigh w=0.5u l=58.6u
XRT29 DT29 DT28 VSS rhigh w=0.5u l=58.6u
XRT30 DT30 DT29 VSS rhigh w=0.5u l=58.6u
XRT31 DT31 DT30 VSS rhigh w=0.5u l=58.6u
XRT32 VSTORE DT31 VSS rhigh w=0.5u l=58.6u

* HYSTERESIS SWITCH
* Driven by the load switch's CLOSED rather than by COMP, so the divider stays on its turn-off
* ratio while HOLD keeps the switch closed and COMP follows the trials under CAL.
XMH HYST CLOSED TAP VSS sg13_hv_nmos w=5u l=0.45u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u ; about 5 kOhm against 1.33 MOhm of segment

* INPUT MUX
XMCP CAL_B CAL_H VSTORE VSTORE sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMCN CAL_B CAL_H VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMSEL TAP CAL_B INP VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMCAL VREF CAL_H INP VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* COMPARATOR
Xcomp INP VREF VBP TRIMP TRIMN COMP VSTORE VSS monitor_comp

* TRIM SIGN
* TRIM_S is 1.2 V logic and this block has no 1.2 V rail, so the complement is made
* against a bias-current pull-up. It draws a few nA with TRIM_S high and none with it low.
XMSP SIGN_B VBP VSTORE VSTORE sg13_hv_pmos w=0.5u l=20u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMSN SIGN_B TRIM_S VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMUP TRIMP SIGN_B SUM VSS sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; TRIM_S low: sink from the diode side, COMP more likely high
XMDN TRIMN TRIM_S SUM VSS sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* TRIM REFERENCE
* 24 units share one 25 nA bias unit, so a unit sinks about 1 nA. The switch gate sits
* on VREF, the same 1.2 V that a set trim bit applies.
* Each unit source is its own instance, so it draws its own mismatch. A group's switches are
* drawn one a unit and are one device here, since in triode at 1 nA their mismatch does not
* reach the current.
XMSR VBN VREF MID_REF VSS sg13_hv_nmos w=0.5u l=0.5u ng=1 m=24 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; small, in triode at 1 nA
XMR1 MID_REF VBN VSS VSS sg13_hv_nmos w=2u l=8u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 16 um2, about 5% current mismatch
XMR2 MID_REF VBN VSS VSS sg13_hv_nmos w=2u l=8u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMR3 MID_REF VBN VSS VSS sg13_hv_nmos w=2u l=8u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMR4 MID_REF VBN VSS VSS sg13_hv_nmos w=2u l=8u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMR5 MID_REF VBN VSS VSS sg13_hv_nmos w=2u l=8u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMR6 MID_REF VBN VSS VSS sg13_hv_nmos w=2u l=8u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMR7 MID_REF VBN VSS VSS sg13_hv_nmos w=2u l=8u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMR8 MID_REF VBN VSS VSS sg13_hv_nmos w=2u l=8u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMR9 MID_REF VBN VSS VSS sg13_hv_nmos w=2u l=8u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMR10 MID_REF VBN VSS VSS sg13_hv_nmos w=2u l=8u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMR11 MID_REF VBN VSS VSS sg13_hv_nmos w=2u l=8u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMR12 MID_REF VBN VSS VSS sg13_hv_nmos w=2u l=8u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMR13 MID_REF VBN VSS VSS sg13_hv_nmos w=2u l=8u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMR14 MID_REF VBN VSS VSS sg13_hv_nmos w=2u l=8u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMR15 MID_REF VBN VSS VSS sg13_hv_nmos w=2u l=8u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMR16 MID_REF VBN VSS VSS sg13_hv_nmos w=2u l=8u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMR17 MID_REF VBN VSS VSS sg13_hv_nmos w=2u l=8u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMR18 MID_REF VBN VSS VSS sg13_hv_nmos w=2u l=8u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMR19 MID_REF VBN VSS VSS sg13_hv_nmos w=2u l=8u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMR20 MID_REF VBN VSS VSS sg13_hv_nmos w=2u l=8u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMR21 MID_REF VBN VSS VSS sg13_hv_nmos w=2u l=8u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMR22 MID_REF VBN VSS VSS sg13_hv_nmos w=2u l=8u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMR23 MID_REF VBN VSS VSS sg13_hv_nmos w=2u l=8u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMR24 MID_REF VBN VSS VSS sg13_hv_nmos w=2u l=8u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* TRIM BITS
XMS0 SUM TRIM_0 MID_0 VSS sg13_hv_nmos w=0.5u l=0.5u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMD0_1 MID_0 VBN VSS VSS sg13_hv_nmos w=2u l=8u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

XMS1 SUM TRIM_1 MID_1 VSS sg13_hv_nmos w=0.5u l=0.5u ng=1 m=2 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMD1_1 MID_1 VBN VSS VSS sg13_hv_nmos w=2u l=8u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMD1_2 MID_1 VBN VSS VSS sg13_hv_nmos w=2u l=8u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

XMS2 SUM TRIM_2 MID_2 VSS sg13_hv_nmos w=0.5u l=0.5u ng=1 m=4 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMD2_1 MID_2 VBN VSS VSS sg13_hv_nmos w=2u l=8u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMD2_2 MID_2 VBN VSS VSS sg13_hv_nmos w=2u l=8u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMD2_3 MID_2 VBN VSS VSS sg13_hv_nmos w=2u l=8u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMD2_4 MID_2 VBN VSS VSS sg13_hv_nmos w=2u l=8u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

XMS3 SUM TRIM_3 MID_3 VSS sg13_hv_nmos w=0.5u l=0.5u ng=1 m=8 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMD3_1 MID_3 VBN VSS VSS sg13_hv_nmos w=2u l=8u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMD3_2 MID_3 VBN VSS VSS sg13_hv_nmos w=2u l=8u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMD3_3 MID_3 VBN VSS VSS sg13_hv_nmos w=2u l=8u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMD3_4 MID_3 VBN VSS VSS sg13_hv_nmos w=2u l=8u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMD3_5 MID_3 VBN VSS VSS sg13_hv_nmos w=2u l=8u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMD3_6 MID_3 VBN VSS VSS sg13_hv_nmos w=2u l=8u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMD3_7 MID_3 VBN VSS VSS sg13_hv_nmos w=2u l=8u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMD3_8 MID_3 VBN VSS VSS sg13_hv_nmos w=2u l=8u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

XMS4 SUM TRIM_4 MID_4 VSS sg13_hv_nmos w=0.5u l=0.5u ng=1 m=16 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMD4_1 MID_4 VBN VSS VSS sg13_hv_nmos w=2u l=8u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMD4_2 MID_4 VBN VSS VSS sg13_hv_nmos w=2u l=8u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMD4_3 MID_4 VBN VSS VSS sg13_hv_nmos w=2u l=8u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMD4_4 MID_4 VBN VSS VSS sg13_hv_nmos w=2u l=8u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMD4_5 MID_4 VBN VSS VSS sg13_hv_nmos w=2u l=8u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMD4_6 MID_4 VBN VSS VSS sg13_hv_nmos w=2u l=8u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMD4_7 MID_4 VBN VSS VSS sg13_hv_nmos w=2u l=8u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMD4_8 MID_4 VBN VSS VSS sg13_hv_nmos w=2u l=8u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMD4_9 MID_4 VBN VSS VSS sg13_hv_nmos w=2u l=8u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMD4_10 MID_4 VBN VSS VSS sg13_hv_nmos w=2u l=8u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMD4_11 MID_4 VBN VSS VSS sg13_hv_nmos w=2u l=8u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMD4_12 MID_4 VBN VSS VSS sg13_hv_nmos w=2u l=8u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMD4_13 MID_4 VBN VSS VSS sg13_hv_nmos w=2u l=8u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMD4_14 MID_4 VBN VSS VSS sg13_hv_nmos w=2u l=8u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMD4_15 MID_4 VBN VSS VSS sg13_hv_nmos w=2u l=8u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMD4_16 MID_4 VBN VSS VSS sg13_hv_nmos w=2u l=8u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends
