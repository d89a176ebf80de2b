BOULT load switch and LDO current from a held storage node, switch open then closed

* HELD STORAGE AND INPUTS
* COMP rises at 0.1 ms with HOLD, CAL and the controller idle, so the switch closes alone.
VHOLD VSTORE 0 dc {vdd}
VREFS REFS 0 {vref}
RREF REFS VREF 10k
VCOMP COMP 0 pwl(0 0 100u 0 101u {vdd})
VRST RST_N 0 {vref}
VLOW LOW 0 0
ROUT VOUT OUT 0.05
COUT OUT 0 1n

XSW VSTORE VSW VOUT VREF COMP LOW LOW RST_N CAL_H CLOSED SW_ON COMP_L RSTN_L 0 loadswitch
XLDO VSW VREF SW_ON VOUT 0 ldo

.control
set num_threads=1
save v(vout) v(sw_on) i(vhold)
tran 2u 1.0m

let points = length(time)
echo "points = $&points"
let isupply = -i(vhold)
set wr_singlescale
set wr_vecnames
wrdata model_load.txt isupply v(vout) v(sw_on)
quit
.endc
.end
