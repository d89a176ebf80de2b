* The cells of bench booster_stress
* booster
.subckt booster GENP GENN CA1T VSTORE VSS
XMCLAMP GENN GENP VSS VSS sg13_hv_nmos w=400u l=0.45u ng=40
XMOUT CA1T GATE VSTORE VSTORE sg13_hv_pmos w=200u l=0.45u ng=20
