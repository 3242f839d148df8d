###############################################################################
# Created by write_sdc
###############################################################################
current_design copquad_seq
###############################################################################
# Timing Constraints
###############################################################################
create_clock -name clk -period 40.0000 [get_ports {clk}]
set_clock_uncertainty -setup 0.2500 clk
set_clock_uncertainty -hold 0.0500 clk
set_propagated_clock [get_clocks {clk}]
set_input_delay 0.0000 -clock [get_clocks {clk}] -min -add_delay [get_ports {bias_rdy}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
