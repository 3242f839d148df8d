// ----------------------------------------------------------------------------
// vvp_stops_tb.sv    Case bench with a format that vvp rejects
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module vvp_stops_tb;
    int counts [0:1] = '{1, 2};

    initial begin
        $display("counts %p", counts);
        $display("logic.failures = 0");
        $finish;
    end
endmodule
