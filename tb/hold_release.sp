BOULT release of HOLD and CAL when the clock stops or RST_N pulses during calibration
.param vdd=3.0 vref=1.2 iload=20u
* hold_case 0: CLK stops for good when the third trial bit (TRIM_2) first rises.
* hold_case 1: RST_N is pulled low for 1 us at the same moment, and the controller starts again.
.param hold_case=0
.csparam vref={vref}
.include ../spice/boult.spice

* STORAGE RAMP
* Review case 5 on the blocks that take part: the monitor, the load switch with its timeout,
* the LDO and the co-simulated controller. The storage node is ramped by the bench through its
* ESR, as in the trim bench, so the run needs no booster charging. It powers up from 0 V (uic)
* to 3.11 V, below every turn-on, rises at 0.2 V/ms through the turn-on, holds 3.21 V past the
* latest timeout (HOLD rises about 0.2 ms after the turn-on, and the timeout is about 1.5 ms),
* then falls at 1 V/ms through the turn-off. The switch must open above 2.7 V.
VRAMP RAMP 0 pwl(0 0 20u 3.11 60u 3.11 560u 3.21 2.4m 3.21 2.96m 2.65)
RESR RAMP VSTORE 0.1
RSTORE VSTORE STORE 0.1
CSTORE STORE 0 470n

* BENCH LATCH
* Set for good when TRIM_2 first rises: 0.5 uA into 1 pF, so it passes 0.2 to 0.7 V in 1 us.
BLATCH 0 TRIED I = (v(trim_2) > 0.6 || v(tried) > 0.1) && v(tried) < 1.2 ? 0.5u : 0
CLATCH TRIED 0 1p

* SYSTEM SIGNALS
* The clock runs from 50 us, before the earliest turn-on, with real edges through 1 kOhm.
VREFS REFS 0 pwl(0 0 10u {vref})
RREF REFS VREF 10k
VCLK CLKS 0 pulse(0 {vref} 50u 20n 20n 15u 30.5u)
BCLK CLKG 0 V = {hold_case} == 0 ? v(clks) * (1 - min(v(tried), 1)) : v(clks)
RCLK CLKG CLK 1k
BRST RSTS 0 V = {hold_case} == 1 && v(tried) > 0.2 && v(tried) < 0.7 ? 0 : {vref}
RRST RSTS RST_N 10k

* BLOCKS
XMON VSTORE VREF CAL_H CLOSED TRIM_S TRIM_0 TRIM_1 TRIM_2 TRIM_3 TRIM_4 COMP 0 monitor
XSW VSTORE VSW VOUT VREF COMP HOLD CAL RST_N CAL_H CLOSED SW_ON COMP_L RSTN_L 0 loadswitch
XLDO VSW VREF SW_ON VOUT 0 ldo
XCTRL VOUT CLK RSTN_L COMP_L HOLD CAL TRIM_S TRIM_0 TRIM_1 TRIM_2 TRIM_3 TRIM_4 READY 0 ctrl
Xw1 COMP 0 cparasitic c=20f
Xw2 CAL_H 0 cparasitic c=20f
Xw3 SW_ON 0 cparasitic c=20f
Xw4 VSW 0 cparasitic c=50f
Xw5 CLOSED 0 cparasitic c=20f

* OUTPUT
ROUT VOUT OUT 0.05
COUT OUT 0 1n
RLOAD VOUT 0 {vref / iload}


* TOLERANCE
* reltol 3e-4 after the header's 1e-4, as in the trim bench (tb/trim.sp, TOLERANCE).
.options reltol=3e-4
.control
save v(vstore) v(comp) v(sw_on) v(xsw.hold_h) v(cal_h) v(tried) v(rst_n) v(ready)
* The time step: the ramps move 1 mV in 5 us and the clock's half period is 15 us, so 5 us is
* the longest step; the comparator and switch edges set their own steps.
tran 2u 2.96m 0 5u uic
let points = length(time)
echo "points = $&points"
set wr_singlescale
set wr_vecnames
wrdata hold_release.txt v(vstore) v(comp) v(sw_on) v(xsw.hold_h) v(cal_h) v(tried) v(rst_n) v(ready)
.endc
