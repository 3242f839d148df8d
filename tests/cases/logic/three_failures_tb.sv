// ----------------------------------------------------------------------------
// three_failures_tb.sv    Case bench that reports three failures
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module three_failures_tb;
    initial begin
        $display("FAIL 10.0 ns: first");
        $display("logic.failures = 3");
        $finish;
    end
endmodule
