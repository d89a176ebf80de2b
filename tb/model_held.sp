BOULT model booster into a held storage node at four levels
.param vamp=1.2 fgen=100 cycles=4
.csparam fgen={fgen}
.csparam cycles={cycles}

VHOLD_1 STORE_1 0 dc 0.5
VHOLD_2 STORE_2 0 dc 1.5
VHOLD_3 STORE_3 0 dc 2.5
VHOLD_4 STORE_4 0 dc 3.2
N1 STORE_1 OUT_1 ON_1 POWER_1 0 boult_fit vamp={vamp} fgen={fgen}
N2 STORE_2 OUT_2 ON_2 POWER_2 0 boult_fit vamp={vamp} fgen={fgen}
N3 STORE_3 OUT_3 ON_3 POWER_3 0 boult_fit vamp={vamp} fgen={fgen}
N4 STORE_4 OUT_4 ON_4 POWER_4 0 boult_fit vamp={vamp} fgen={fgen}

.control
set num_threads=1
save i(vhold_1) i(vhold_2) i(vhold_3) i(vhold_4)
let period = 1 / fgen
let tmax = period / 200
let tstop = cycles * period
tran $&tmax $&tstop 0 $&tmax uic

let points = length(time)
echo "points = $&points"
let istore_1 = i(vhold_1)
let istore_2 = i(vhold_2)
let istore_3 = i(vhold_3)
let istore_4 = i(vhold_4)
set wr_singlescale
set wr_vecnames
wrdata model_held.txt istore_1 istore_2 istore_3 istore_4
quit
.endc
.end
