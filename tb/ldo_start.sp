LDO turn-on from a closing load switch
.param vdd=3.0 vref=1.2
.param iload=0

* SUPPLIES
* The storage node jumps to 0.15 V above the corner voltage (3.6 V at most), as at the monitor's turn-on
* crossing, and SW_ON follows once the switch has closed.
Vstore STORE 0 pwl(0 0 5u 0 5.5u {min(vdd+0.15, 3.6)})
Rswitch STORE VSW 5
Von ON_SRC 0 pwl(0 0 10u 0 11u {min(vdd+0.15, 3.6)})
Ron ON_SRC SW_ON 10k
Vref REF_SRC 0 {vref}
Rref REF_SRC VREF 10k

XLDO VSW VREF SW_ON VOUT 0 ldo

* LOAD
* The external load is resistive here, drawing iload at 1.2 V, so a dead VOUT is not pulled negative.
Cload VOUT LOAD_ESR 1n
Resr LOAD_ESR 0 0.05
Rload VOUT 0 {1.2/max(iload,1e-9)}


.save V(VOUT) V(SW_ON)
.control
tran 0.1u 500u
let points = length(time)
echo "points = $&points"
set wr_singlescale
set wr_vecnames
wrdata ldo_start.txt v(vout) v(sw_on)
.endc
.end
