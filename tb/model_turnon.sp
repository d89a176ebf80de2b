BOULT model charged from empty storage, no load
.param vamp=1.2 fgen=100
.csparam fgen={fgen}

NDUT VSTORE VOUT ON POWER 0 boult_fit vamp={vamp} fgen={fgen}
RSTORE VSTORE STORE 0.1
CSTORE STORE 0 470n
ROUT VOUT OUT 0.05
COUT OUT 0 1n

.control
set num_threads=1
save v(vstore) v(on)
let period = 1 / fgen
let tmax = period / 200
let tstop = 45 * period
stop when v(on) > 1.5
tran $&tmax $&tstop 0 $&tmax uic

let points = length(time)
let t_on = time[points - 1]
let on_end = v(on)[points - 1]
echo "points = $&points"
echo "t_on = $&t_on"
echo "on_end = $&on_end"
set wr_singlescale
set wr_vecnames
wrdata model_turnon.txt v(vstore) v(on)
quit
.endc
.end
