BOULT controller view: clocks from the reset release to READY
.param vdd=3.0 vref=1.2
.csparam vref={vref}
.include ../spice/boult.spice

* RAIL
VOUTS VOUT 0 {vref}

* INPUTS
* Every input arrives through 1 kOhm into 0.5 pF of pin and wiring, so the solver lands inside
* the 20 ns edges as it does in a loaded macro. The reset is released at 100 us, between clock
* edges, and the comparator reads low throughout, so every trial bit is kept.
VCLK CLKS 0 pulse(0 {vref} 20u 20n 20n 15u 30.5u)
RCLK CLKS CLK 1k
CCLK CLK 0 0.5p
VRST RSTS 0 pwl(0 0 100u 0 100.02u {vref})
RRST RSTS RSTN_L 1k
CRST RSTN_L 0 0.5p
RCOMP COMP_L 0 1k
CCOMP COMP_L 0 0.5p

XCTRL VOUT CLK RSTN_L COMP_L HOLD CAL TRIM_S TRIM_0 TRIM_1 TRIM_2 TRIM_3 TRIM_4 READY 0 ctrl

.control
save v(clk) v(rstn_l) v(hold) v(cal) v(ready)
tran 5n 0.9m 0 2u
let points = length(time)
echo "points = $&points"
set wr_singlescale
set wr_vecnames
wrdata ctrl_sequence.txt v(clk) v(rstn_l) v(hold) v(cal) v(ready)
.endc
.end
