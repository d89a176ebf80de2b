LDO loop gain on a held storage node
.param vdd=3.0 vref=1.2
.param iload=0

* SUPPLIES
Vstore STORE 0 {vdd}
Rswitch STORE VSW 5
Ron STORE SW_ON 10k
Vref REF_SRC 0 {vref}
Rref REF_SRC VREF 10k

XLDO VSW VREF SW_ON VOUT 0 ldo

* LOAD
Cload VOUT LOAD_ESR 1n
Resr LOAD_ESR 0 0.05
Iload VOUT 0 {iload}

* LOOP BREAK
* The source sits across the block's sense resistor, so it injects in series with the
* feedback path and shorts that resistor at DC.
Vinject XLDO.FB VOUT dc 0 ac 1


.control
op
ac dec 40 1m 100meg
let points = length(frequency)
echo "points = $&points"
let gain = -v(vout)/v(xldo.fb)
let gain_db = db(gain)
let gain_ph = 180/pi*cph(gain)
set wr_singlescale
set wr_vecnames
wrdata ldo_ac.txt gain_db gain_ph
.endc
.end
