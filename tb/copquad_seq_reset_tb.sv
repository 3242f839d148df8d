// ----------------------------------------------------------------------------
// copquad_seq_reset_tb.sv    Unknown outputs and state of the sequencer after reset
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module copquad_seq_reset_tb;

    localparam real PERIOD_NS = 40.0;

    logic       clk         = 1'b0;
    logic       clock_on    = 1'b0;
    logic       rst_n       = 1'bx;
    logic       en          = 1'bx;
    logic       bias_rdy    = 1'bx;
    logic [3:0] hold_cycles = 4'bxxxx;
    logic       bias_en, hold, ready;

    copquad_seq dut (
        .clk         (clk),
        .rst_n       (rst_n),
        .en          (en),
        .bias_rdy    (bias_rdy),
        .hold_cycles (hold_cycles),
        .bias_en     (bias_en),
        .hold        (hold),
        .ready       (ready)
    );

    // ========================================================================
    // Second sequencer, every input known
    // ========================================================================
    // It sees the same stimulus with en and bias_rdy low, hold_cycles at 15
    // and rst_n high wherever the first sees them unknown, so any unknown flop
    // after its reset is the design's own.
    logic       known_rst_n, known_en, known_bias_rdy;
    logic [3:0] known_hold_cycles;
    logic       known_bias_en, known_hold, known_ready;

    assign known_rst_n       = (rst_n === 1'b0) ? 1'b0 : 1'b1;
    assign known_en          = (en === 1'b1) ? 1'b1 : 1'b0;
    assign known_bias_rdy    = (bias_rdy === 1'b1) ? 1'b1 : 1'b0;
    assign known_hold_cycles = $isunknown(hold_cycles) ? 4'd15 : hold_cycles;

    copquad_seq known (
        .clk         (clk),
        .rst_n       (known_rst_n),
        .en          (known_en),
        .bias_rdy    (known_bias_rdy),
        .hold_cycles (known_hold_cycles),
        .bias_en     (known_bias_en),
        .hold        (known_hold),
        .ready       (known_ready)
    );

    // the clock starts only after reset is asserted, as at power-up
    always #(PERIOD_NS / 2.0) clk = clock_on ? ~clk : 1'b0;

    // ========================================================================
    // Unknown and floating outputs, every nanosecond once reset is asserted
    // ========================================================================
    // The samples fall a quarter nanosecond off the grid of the clock and the
    // stimulus, so that none of them races an edge.
    logic counting = 1'b0;
    int   unknown_bias_en = 0;
    int   unknown_hold    = 0;
    int   unknown_ready   = 0;

    initial #0.25 forever #1 begin
        if (counting) begin
            if ($isunknown(bias_en))
                unknown_bias_en++;
            if ($isunknown(hold))
                unknown_hold++;
            if ($isunknown(ready))
                unknown_ready++;
        end
    end

    // ========================================================================
    // Unknown flops of the second sequencer, on the same samples
    // ========================================================================
    // Icarus 13 can report a concatenation of known bits as unknown, so each
    // signal gets an $isunknown call of its own.
    int unknown_en_sync  = 0;
    int unknown_rdy_sync = 0;
    int unknown_state    = 0;
    int unknown_count    = 0;
    int unknown_outputs  = 0;

    initial #0.25 forever #1 begin
        if (counting) begin
            if ($isunknown(known.en_sync))
                unknown_en_sync++;
            if ($isunknown(known.rdy_sync))
                unknown_rdy_sync++;
            if ($isunknown(known.state))
                unknown_state++;
            if ($isunknown(known.count))
                unknown_count++;
            if ($isunknown(known_bias_en) || $isunknown(known_hold) || $isunknown(known_ready))
                unknown_outputs++;
        end
    end

    task automatic clocks(input int count);
        repeat (count) @(negedge clk);
    endtask

    // inputs unknown while reset is held, known from its release on
    task automatic leave_reset(input logic [3:0] cycles);
        #5;
        en          = 1'b0;
        bias_rdy    = 1'b0;
        hold_cycles = cycles;
        rst_n       = 1'b1;
    endtask

    initial begin
        // power-up with the clock stopped
        #10.5 rst_n = 1'b0;
        #0.2 counting = 1'b1;
        #100 clock_on = 1'b1;
        clocks(4);
        leave_reset(4'd0);
        clocks(4);

        // one wake
        en = 1'b1;
        clocks(10);
        bias_rdy = 1'b1;
        clocks(20);
        en = 1'b0;
        clocks(2);
        bias_rdy = 1'b0;
        clocks(4);

        // reset during the hold count, inputs unknown again
        en = 1'b1;
        clocks(4);
        bias_rdy = 1'b1;
        clocks(4);
        #5 rst_n = 1'b0;
        en          = 1'bx;
        bias_rdy    = 1'bx;
        hold_cycles = 4'bxxxx;
        clocks(4);
        leave_reset(4'd15);
        clocks(8);

        $display("unknown samples, 1 ns apart: bias_en %0d, hold %0d, ready %0d",
                 unknown_bias_en, unknown_hold, unknown_ready);
        $display("logic.unknown_outputs = %0d", unknown_bias_en + unknown_hold + unknown_ready);
        $display("unknown samples, every input known: en_sync %0d, rdy_sync %0d, state %0d, count %0d, outputs %0d",
                 unknown_en_sync, unknown_rdy_sync, unknown_state, unknown_count, unknown_outputs);
        $display("logic.unknown_state = %0d",
                 unknown_en_sync + unknown_rdy_sync + unknown_state + unknown_count + unknown_outputs);
        $finish;
    end

endmodule
