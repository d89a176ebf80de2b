current_design boult_ctrl

# CLOCK
create_clock -name clk -period 30517.578 [get_ports clk]
set period [get_property [get_clocks clk] period]
set_clock_uncertainty 0.1 [get_clocks clk]

# DRIVERS AND LOADS
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# ASYNCHRONOUS INPUTS
# rst_n (power-on reset and RST_N) and comp (the monitor's comparator through the down-shifter)
# are asynchronous to clk. They get an external delay of a fifth of the period so that their
# paths keep a bound, and no hold or removal check, since neither has an edge tied to clk.
set asynchronous_inputs [get_ports {rst_n comp}]
set_input_delay [expr {0.2 * $period}] -clock clk $asynchronous_inputs
set_false_path -hold -from $asynchronous_inputs

# OUTPUTS
set_output_delay -max [expr {0.2 * $period}] -clock clk [all_outputs]
set_output_delay -min 0 -clock clk [all_outputs]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05
