BOULT whole macro from empty storage to the turn-on crossing, no load
.param vamp=1.2 fgen=100 iload=0 rstn=1
.csparam fgen={fgen}

XDUT GENP GENN CA1T CA2B CA2T CA3B CA3T CA4B CA4T CB1T CB2B CB2T CB3B CB3T CB4B CB4T
+ VSTORE VREF VOUT CLK RST_N READY 0 boult

.control
set num_threads=1
save v(vstore) v(xdut.sw_on)
* The run stops at the turn-on crossing, near the seventh cycle at tt. Fifteen cycles bound it
* where the storage node never gets there.
let tmax = 15 / fgen

stop when v(xdut.sw_on) > 1.5
tran 10u $&tmax

let points = length(time)
echo "points = $&points"
set wr_singlescale
set wr_vecnames
wrdata model_system.txt v(vstore) v(xdut.sw_on)
.endc
.end
