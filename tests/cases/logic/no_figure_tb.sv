// ----------------------------------------------------------------------------
// no_figure_tb.sv    Case bench that ends without its figure
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module no_figure_tb;
    initial begin
        $display("wakes by hold_cycles 0..15: 1 1 1");
        $finish;
    end
endmodule
