# adc_bridge passes X between its thresholds

## Cause

An XSPICE adc_bridge whose in_low lies below in_high drives UNKNOWN while its input is between the two. d_cosim hands that X to Icarus, and Verilog counts both 0 to X and X to 1 as a rising edge. A 25 MHz clock taken in through such a bridge (in_low 0.3 VDDL, in_high 0.7 VDDL) clocked copquad_seq twice on every edge. The two-flop synchronisers then passed en within one clock period, and the hold count ran in half the clocks.

## Fix

Every adc_bridge that feeds d_cosim has a single threshold, in_low = in_high = {vddl/2}, so it never passes X. benches/wake.sp uses this model for the clock, rst_n, en, bias_rdy and hold_cycles.
