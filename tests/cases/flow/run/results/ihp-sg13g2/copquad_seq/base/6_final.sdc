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
set_multicycle_path -setup\
    -from [list [get_ports {hold_cycles[0]}]\
           [get_ports {hold_cycles[1]}]\
           [get_ports {hold_cycles[2]}]\
           [get_ports {hold_cycles[3]}]] 3
set_false_path -hold\
    -from [list [get_ports {hold_cycles[0]}]\
           [get_ports {hold_cycles[1]}]\
           [get_ports {hold_cycles[2]}]\
           [get_ports {hold_cycles[3]}]]
set_false_path\
    -from [list [get_ports {bias_rdy}]\
           [get_ports {en}]]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
