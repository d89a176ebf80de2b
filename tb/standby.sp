BOULT standby current from a held storage node below turn-on
.param vdd=3.0 vref=1.2
.include ../spice/boult.spice
.include hold.spice

* HELD STORAGE
VSTORE_SUPPLY SUPPLY 0 pwl(0 0 100u {vdd})
RESR SUPPLY VSTORE 0.1

XDUT GENP GENN CA1T CA2B CA2T CA3B CA3T CA4B CA4T CB1T CB2B CB2T CB3B CB3T CB4B CB4T
+ VSTORE VREF VOUT CLK RST_N READY 0 boult

.control
save v(vstore) v(vout) i(vstore_supply)
tran 10u 5m
let points = length(time)
echo "points = $&points"
set wr_singlescale
set wr_vecnames
wrdata standby.txt i(vstore_supply) v(vout)
.endc
