Three-input adc_bridge under backward Euler, as in the controller's view
.option method=gear maxord=1 num_threads=1

VCLK CLK 0 pulse(0 1.2 1u 20n 20n 5u 10u)
VRST RSTN 0 pwl(0 0 2u 0 2.02u 1.2)
VCOMP COMP 0 0

Aread [CLK RSTN COMP] [clk_d rstn_d comp_d] reader
.model reader adc_bridge in_low=0.6 in_high=0.6
Ainv1 clk_d clk_n inverter
Ainv2 rstn_d rstn_n inverter
Ainv3 comp_d comp_n inverter
.model inverter d_inverter
Awrite [clk_n rstn_n comp_n] [CLK_A RSTN_A COMP_A] writer
.model writer dac_bridge out_low=0 out_high=1.2 t_rise=2n t_fall=2n

RCLK CLK_A 0 1k
RRST RSTN_A 0 1k
RCOMP COMP_A 0 1k

.control
tran 10n 20u
.endc
.end
