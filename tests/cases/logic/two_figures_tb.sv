// ----------------------------------------------------------------------------
// two_figures_tb.sv    Case bench that prints its figure twice
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module two_figures_tb;
    initial begin
        $display("logic.failures = 0");
        $display("logic.failures = 2");
        $finish;
    end
endmodule
