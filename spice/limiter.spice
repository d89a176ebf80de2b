.include ../build/xschem/limiter_ota.spice

.subckt limiter VSTORE VREF VSS

* DIVIDER
* 29 equal units of 0.8 MOhm, 19 above the tap and 10 below. The nominal 3.48 V leaves room for
* the amplifier's systematic offset of about +24 mV at the storage node, so the shunt turns on
* near 3.5 V. Each unit is its own instance for mismatch and common-centroid placement.
XR1 VSTORE TOP1 VSS rhigh w=0.5u l=247u
XR2 TOP1 TOP2 VSS rhigh w=0.5u l=247u
XR3 TOP2 TOP3 VSS rhigh w=0.5u l=247u
XR4 TOP3 TOP4 VSS rhigh w=0.5u l=247u
XR5 TOP4 TOP5 VSS rhigh w=0.5u l=247u
XR6 TOP5 TOP6 VSS rhigh w=0.5u l=247u
XR7 TOP6 TOP7 VSS rhigh w=0.5u l=247u
XR8 TOP7 TOP8 VSS rhigh w=0.5u l=247u
XR9 TOP8 TOP9 VSS rhigh w=0.5u l=247u
XR10 TOP9 TOP10 VSS rhigh w=0.5u l=247u
XR11 TOP10 TOP11 VSS rhigh w=0.5u l=247u
XR12 TOP11 TOP12 VSS rhigh w=0.5u l=247u
XR13 TOP12 TOP13 VSS rhigh w=0.5u l=247u
XR14 TOP13 TOP14 VSS rhigh w=0.5u l=247u
XR15 TOP14 TOP15 VSS rhigh w=0.5u l=247u
XR16 TOP15 TOP16 VSS rhigh w=0.5u l=247u
XR17 TOP16 TOP17 VSS rhigh w=0.5u l=247u
XR18 TOP17 TOP18 VSS rhigh w=0.5u l=247u
XR19 TOP18 DIV VSS rhigh w=0.5u l=247u
XR20 DIV BOTTOM1 VSS rhigh w=0.5u l=247u
XR21 BOTTOM1 BOTTOM2 VSS rhigh w=0.5u l=247u
XR22 BOTTOM2 BOTTOM3 VSS rhigh w=0.5u l=247u
XR23 BOTTOM3 BOTTOM4 VSS rhigh w=0.5u l=247u
XR24 BOTTOM4 BOTTOM5 VSS rhigh w=0.5u l=247u
XR25 BOTTOM5 BOTTOM6 VSS rhigh w=0.5u l=247u
XR26 BOTTOM6 BOTTOM7 VSS rhigh w=0.5u l=247u
XR27 BOTTOM7 BOTTOM8 VSS rhigh w=0.5u l=247u
XR28 BOTTOM8 BOTTOM9 VSS rhigh w=0.5u l=247u
XR29 BOTTOM9 VSS VSS rhigh w=0.5u l=247u
Xw1 DIV VSS cparasitic c=10f ; tap route through the divider array

* SENSE LINE
* The amplifier input reaches the tap through its own resistor, so a testbench can inject
* in series with the loop across it.
XRS DIV SENSE VSS rppd w=0.5u l=3.9u ; 2 kOhm

* AMPLIFIER AND SHUNT
XA VSTORE SENSE VREF GATE VSS limiter_ota
XMS VSTORE GATE VSS VSS sg13_hv_nmos w=40u l=1u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u ; 1 mA below 1.5 V of gate drive, gate small enough for the follower
Xw2 GATE VSS cparasitic c=10f ; follower to shunt array

.ends
