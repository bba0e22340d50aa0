# ---------------------------------------------------------------------------
# gain_controller.sdc  timing constraints of the gain controller
# ---------------------------------------------------------------------------
current_design gain_controller

set clk_period 25.0
set output_budget 5.0
set async_bound 2.0

# ---------------------------------------------------------------------------
# Clock
# ---------------------------------------------------------------------------

create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2  [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

# ---------------------------------------------------------------------------
# Derate and electrical limits
# ---------------------------------------------------------------------------

set_timing_derate -early 0.95
set_timing_derate -late  1.05
set_max_fanout 8 [current_design]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# ---------------------------------------------------------------------------
# Asynchronous inputs
# ---------------------------------------------------------------------------

# flash, pd and rst_n are asynchronous and enter through synchronisers, so
# only their wire delay is bounded and no hold check applies.
set async_inputs [get_ports {flash[*] pd rst_n}]
set_input_delay 0.0 -clock clk $async_inputs
set_max_delay $async_bound -ignore_clock_latency -from $async_inputs
set_false_path -hold -from $async_inputs

# ---------------------------------------------------------------------------
# Outputs to the leg switches and the decoder
# ---------------------------------------------------------------------------

set_output_delay -max $output_budget -clock clk [all_outputs]
set_output_delay -min 0.0            -clock clk [all_outputs]
