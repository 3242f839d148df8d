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
# en and bias_rdy enter through two-stage synchronisers and rst_n is an
# asynchronous reset. They still get a fifth of the period, so that the flow
# buffers and times every input path.
set inputs  [all_inputs -no_clocks]
set outputs [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X $inputs
set_input_delay  -clock clk -max [expr {0.2 * $period}] $inputs
set_input_delay  -clock clk -min 0.0                    $inputs
set_output_delay -clock clk -max [expr {0.2 * $period}] $outputs
set_output_delay -clock clk -min 0.0                    $outputs

# level-shifter inputs in the analog cell
set_load 0.01 $outputs
