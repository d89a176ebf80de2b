BOULT model from empty storage into a load on the regulated output
.param vamp=1.2 fgen=100 iload=0 cycles=40
.csparam fgen={fgen}
.csparam cycles={cycles}

NDUT VSTORE VOUT ON POWER 0 boult_fit vamp={vamp} fgen={fgen}
RSTORE VSTORE STORE 0.1
CSTORE STORE 0 470n
ROUT VOUT OUT 0.05
COUT OUT 0 1n

* LOAD
* A current sink that fades out below 1 V, so the dead output of a discharged node draws nothing.
BLOAD VOUT 0 i = {iload} * min(max(v(vout), 0), 1)

.control
set num_threads=1
save v(vstore) v(vout) v(power) v(on)
let period = 1 / fgen
let tmax = period / 200
let tstop = cycles * period
tran $&tmax $&tstop 0 $&tmax uic

let points = length(time)
echo "points = $&points"
set wr_singlescale
set wr_vecnames
wrdata model_efficiency.txt v(vstore) v(vout) v(power) v(on)
quit
.endc
.end
