BOULT turn-on threshold before trim and turn-off threshold after trim
.param vdd=3.0 vref=1.2 iload=20u
* rstn 0 holds the controller in reset, so the switch turns off untrimmed (records/records.toml).
.param rstn=1
.csparam vref={vref}
.include ../spice/boult.spice

* STORAGE RAMP
* The run powers up from 0 V (uic), so it needs no operating point, and settles at 3.05 V,
* below every turn-on. It rises at 0.2 V/ms through the turn-on to 3.20 V, just above the
* latest, and drops to 3.10 V, inside the hysteresis window, before the earliest end of CAL.
* It holds there through calibration and for more than 0.5 ms after the latest READY, as a
* node that stops rising in the middle of calibration would, so the switch must stay closed
* on the turn-off ratio. It then falls at 1 V/ms through the trimmed turn-off.
VRAMP RAMP 0 pwl(0 0 20u 3.05 100u 3.05 850u 3.20 870u 3.10 2.15m 3.10 2.55m 2.7)
RESR RAMP VSTORE 0.1
RSTORE VSTORE STORE 0.1
CSTORE STORE 0 470n

* SYSTEM SIGNALS
* The clock starts shortly before the earliest turn-on (3.11 V at 0.4 ms), since each edge
* costs time points. Starting it at the turn-on with alter and resume crashed ngspice (heap
* corruption) in about half of the ss_cold runs.
VREFS REFS 0 pwl(0 0 10u {vref})
RREF REFS VREF 10k
VCLK CLKS 0 pulse(0 {vref} 0.4m 20n 20n 15u 30.5u)
RCLK CLKS CLK 1k
VRST RSTS 0 {vref * rstn}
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
* The run has no booster, so it takes reltol 3e-4 in place of the configuration's 1e-4: about
* 0.6 times the points for figures within 0.03 mV, while 1e-3 stopped runs at the comparator's
* flip (doc/failures.rst, "Solver tolerance and threads"). This line comes after the header's
* options, so ngspice takes its value.
.options reltol=3e-4
.control
save v(vstore) v(comp) v(vout) v(ready) v(trim_s) v(trim_0) v(trim_1) v(trim_2) v(trim_3) v(trim_4)
* The time step: the slow ramp moves 1 mV in 5 us and the clock's half period is 15 us, so
* 5 us is the longest step; the comparator and switch edges set their own steps.
* The run ends at the trimmed turn-off, once its figures are taken: the switch opening and the
* fall of VOUT behind it cost about 2k points (2,003 in the tt run of 15aee6b) and bear on no
* figure, and the last point already lies past the crossing that post interpolates. COMP toggles
* while the controller calibrates, so the watch for its fall starts where the ramp starts to
* fall (2.15 ms, the PWL above). If READY has not risen by then, the watch stops at a
* calibration toggle and post finds no COMP fall after READY, so the run gives no figure; a
* turn-off below 2.7 V runs to the end at 2.55 ms and gives none either.
stop when time > 2.15m
tran 2u 2.55m 0 5u uic
delete all
stop when v(comp) < 1.5
resume
let points = length(time)
echo "points = $&points"
set wr_singlescale
set wr_vecnames
wrdata trim.txt v(vstore) v(comp) v(vout) v(ready) v(trim_s) v(trim_0) v(trim_1) v(trim_2) v(trim_3) v(trim_4)
.endc
