# CLOCK
create_clock -name clk -period 31.25 [get_ports clk]
set period [get_property [get_clocks clk] period]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# DERATE
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay

# DRIVERS AND LOADS
set data_inputs [get_ports {gain[*]}]
set data_outputs [get_ports {en[*] sel[*] test_busy test_done macro_pd}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports {clk rst_n pd test_en gain[*]}]
# Each output runs to the macro over about 50 fF of route into its selector or gate inputs, so
# 0.1 pF covers both.
set_load 0.1 $data_outputs

# PORT BUDGETS
# gain and the outputs are taken to be registered on clk outside the block, so each side outside
# is given 40 % of the period.
set_input_delay -clock clk -max [expr {0.4 * $period}] $data_inputs
set_input_delay -clock clk -min 0.0 $data_inputs
set_output_delay -clock clk -max [expr {0.4 * $period}] $data_outputs
set_output_delay -clock clk -min 0.0 $data_outputs

# ASYNCHRONOUS PINS
# test_en is sampled by two flip-flops (test_sync). rst_n clears the two reset_sync flip-flops, and
# with pd it sets the two sleep_sync flip-flops, whose outputs release every other register. pd is
# also sampled by the two pd_hold flip-flops and reaches macro_pd through one OR gate. No pin here
# has a clock, so each is only held to reach its first flip-flops and macro_pd, and through them
# the outputs, within one period, and has no hold check.
set async_inputs [get_ports {test_en rst_n pd}]
set_max_delay -ignore_clock_latency -from $async_inputs $period
set_false_path -hold -from $async_inputs
