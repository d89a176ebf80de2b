BOULT turn-on and turn-off thresholds, before and after trim
.param vdd=3.0 vref=1.2 iload=20u
.csparam vref={vref}
.include ../spice/boult.spice

* STORAGE RAMP
* Up at 0.2 V/ms and down at 1 V/ms, twice. The first pass runs with RST_N low, so it turns off
* untrimmed; the second calibrates during the hold.
VRAMP RAMP 0 pwl(0 3.05 0.1m 3.05 1.6m 3.35 1.8m 3.35 2.5m 2.65 2.8m 2.65 5.55m 3.2 7.0m 3.2 7.6m 2.6)
RESR RAMP VSTORE 0.1
RSTORE VSTORE STORE 0.1
CSTORE STORE 0 470n

* SYSTEM SIGNALS
VREFS REFS 0 {vref}
RREF REFS VREF 10k
VCLK CLKS 0 pulse(0 {vref} 10u 20n 20n 15u 30.5u)
RCLK CLKS CLK 1k
VRST RSTS 0 pwl(0 0 2.75m 0 2.751m {vref})
RRST RSTS RST_N 10k

* BLOCKS
XMON VSTORE VREF CAL_H TRIM_S TRIM_0 TRIM_1 TRIM_2 TRIM_3 TRIM_4 COMP 0 monitor
XSW VSTORE VSW VOUT VREF COMP HOLD CAL RST_N CAL_H SW_ON COMP_L RSTN_L 0 loadswitch
XLDO VSW VREF SW_ON VOUT 0 ldo
XCTRL VOUT CLK RSTN_L COMP_L HOLD CAL TRIM_S TRIM_0 TRIM_1 TRIM_2 TRIM_3 TRIM_4 READY 0 ctrl
Xw1 COMP 0 cparasitic c=20f
Xw2 CAL_H 0 cparasitic c=20f
Xw3 SW_ON 0 cparasitic c=20f
Xw4 VSW 0 cparasitic c=50f

* OUTPUT
ROUT VOUT OUT 0.05
COUT OUT 0 1n
RLOAD VOUT 0 {vref / iload}

.control
save v(vstore) v(comp) v(vout) v(ready) v(trim_s) v(trim_0) v(trim_1) v(trim_2) v(trim_3) v(trim_4)
tran 5u 7.6m
let points = length(time)
echo "points = $&points"
set wr_singlescale
set wr_vecnames
wrdata trim.txt v(vstore) v(comp) v(vout) v(ready) v(trim_s) v(trim_0) v(trim_1) v(trim_2) v(trim_3) v(trim_4)
.endc
