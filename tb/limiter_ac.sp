Limiter loop gain on the storage capacitor
.param vdd=3.0 vref=1.2
.param ishunt=1e-6

* STORAGE NODE
Istore 0 VSTORE {ishunt}
Cstore VSTORE STORE_ESR 470n
Resr STORE_ESR 0 0.1
Vref REF_SRC 0 {vref}
Rref REF_SRC VREF 10k

XLIM VSTORE VREF 0 limiter

* LOOP BREAK
* The source sits across the resistor between the divider tap and the amplifier input,
* so it injects in series with the loop and shorts that resistor at DC.
Vinject XLIM.SENSE XLIM.DIV dc 0 ac 1


.control
op
ac dec 40 1m 100meg
let points = length(frequency)
echo "points = $&points"
let gain = -v(xlim.div)/v(xlim.sense)
let gain_db = db(gain)
let gain_ph = 180/pi*cph(gain)
set wr_singlescale
set wr_vecnames
wrdata limiter_ac.txt gain_db gain_ph
.endc
.end
