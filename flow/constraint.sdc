# ----------------------------------------------------------------------------
# constraint.sdc    Timing of the wake sequencer, 25 MHz
# ----------------------------------------------------------------------------
current_design copquad_seq

# clock
set period 40.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

# derate, early and late
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late  -cell_delay 1.05
set_timing_derate -early -net_delay  0.95
set_timing_derate -late  -net_delay  1.05

# ports
set inputs  [all_inputs -no_clocks]
set outputs [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X $inputs
set_input_delay  -clock clk -max [expr {0.2 * $period}] $inputs
set_input_delay  -clock clk -min 0.0                    $inputs
set_output_delay -clock clk -max [expr {0.2 * $period}] $outputs
set_output_delay -clock clk -min 0.0                    $outputs

# level-shifter inputs in the analog cell
set_load 0.01 $outputs

# ============================================================================
# Exceptions
# ============================================================================
# en and bias_rdy change at any time against clk and drive only the first
# flop of their two-stage synchronisers, so they are not timed.
set_false_path -from [get_ports {en bias_rdy}]

# hold_cycles is a pin setting, changed only while en is low. count loads it
# on the fourth edge after en rises at the earliest (two synchroniser stages,
# the step into BIAS and the load), so the path gets three periods for setup.
# It never changes next to a load edge, so it has no hold check.
set_multicycle_path -setup 3 -from [get_ports hold_cycles*]
set_false_path      -hold    -from [get_ports hold_cycles*]

# rst_n asserts asynchronously. The RTL has no reset synchroniser, so its
# release is timed as if the chip's own synchroniser on clk drives it, with
# the input delays above. At the edge nearest the release every flop but the
# synchronisers' first stages has its own reset value at D, so a release that
# misses this budget still leaves a known state.
