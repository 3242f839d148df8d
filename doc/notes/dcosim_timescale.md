# d_cosim with Icarus needs a timescale

## Cause

The ivlng shim advances the Verilog simulation in ticks of the top module's time unit. Without a `timescale directive Icarus takes 1 s as the unit, so the Verilog side never reaches the next tick within a transient of a few microseconds. copquad_seq built that way ran without any error and never raised bias_en.

## Fix

rtl/copquad_seq.sv starts with `timescale 1ns / 1ps. The unit also sets the granularity of the exchange, so with 1 ns the sequencer sees each bridge edge up to about 1 ns late, which does not matter at 40 ns clock periods.
