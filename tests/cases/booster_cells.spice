* The cells of bench booster_stress
* booster
.subckt booster_comp TOP OUT EN VSS
XM1 SENSE SENSE TOP TOP sg13_hv_pmos w=2u l=1u ng=1 m=1
XM2 OUT EN VSS VSS sg13_hv_nmos w=0.3u
+ l=20u ng=1 m=1
.ends booster_comp

.subckt booster GENP GENN CA1T VSTORE VSS
XMCLAMP GENN GENP VSS VSS sg13_hv_nmos w=400u l=0.45u ng=40 ; pin clamp
XMOUT CA1T GATE VSTORE VSTORE sg13_hv_pmos w=200u l=0.45u ng=20
Xcomp CA1T GATE GENN VSS booster_comp
Xwire GENP VSTORE cparasitic c=20f
.ends booster
