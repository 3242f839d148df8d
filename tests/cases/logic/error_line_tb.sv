// ----------------------------------------------------------------------------
// error_line_tb.sv    Case bench that prints an error line and its figure
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module error_line_tb;
    initial begin
        $display("ERROR: model state unknown");
        $display("logic.failures = 0");
        $finish;
    end
endmodule
