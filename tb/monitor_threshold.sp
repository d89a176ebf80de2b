monitor threshold, storage ramped up at 0.2 V/ms and down at 1 V/ms

* STORAGE NODE
* The run powers up from 0 V (uic), so it needs no operating point. The node holds 3.0 V for
* the supply current, rises at 0.2 V/ms from 3.05 V through the turn-on and falls at 1 V/ms
* through the untrimmed turn-off.
Vramp ramp 0 PWL(0 0 20u 3.0 350u 3.0 400u 3.05 1.4m 3.25 1.45m 3.25 2.0m 2.7)
Resr ramp STORE 0.1
Cstore STORE 0 470n
Vmeter STORE SUPPLY 0
Rroute SUPPLY VSTORE 10 ; supply routing

* REFERENCE AND LOGIC
Vref REF_SOURCE 0 PWL(0 0 10u {vref})
Rref REF_SOURCE VREF 10k
Vlow LOW 0 0
Rcal LOW CAL_H 10k
Rsign LOW TRIM_S 10k
Rtrim0 LOW TRIM_0 10k
Rtrim1 LOW TRIM_1 10k
Rtrim2 LOW TRIM_2 10k
Rtrim3 LOW TRIM_3 10k
Rtrim4 LOW TRIM_4 10k

* MONITOR
* With HOLD low the load switch is closed exactly while COMP is high, so CLOSED is COMP here.
Xmonitor VSTORE VREF CAL_H COMP TRIM_S TRIM_0 TRIM_1 TRIM_2 TRIM_3 TRIM_4 COMP 0 monitor
Cload COMP 0 50f

* The comparator edges are hard on the step control. Two mismatch draws in 120 still
* stopped there on a too-small timestep with these options, while the corners run clean.
.options method=gear reltol=1e-4 klu trtol=1
.save v(VSTORE) v(COMP) i(Vmeter)

.control
tran 1u 2.0m 0 2u uic
let points = length(time)

let v_on = -1
let v_off_untrimmed = -1
let i_store = -1
* Crossings count from the start of the ramp. The extracted comparator at ss_cold passes a
* 2 us pulse to COMP near 1.35 V while the node powers up at 150 V/ms, which is no threshold.
meas tran v_on find v(vstore) when v(comp)=1.4 rise=1 td=350u
meas tran v_off_untrimmed find v(vstore) when v(comp)=1.4 fall=1 td=350u
meas tran i_store avg i(vmeter) from=200u to=350u

if v_on > 0
  echo "v_on = $&v_on"
end
if v_off_untrimmed > 0
  echo "v_off_untrimmed = $&v_off_untrimmed"
end
if i_store > 0
  let i_store_ua = 1e6 * i_store
  echo "i_store_ua = $&i_store_ua"
end
echo "points = $&points"
.endc
.end
