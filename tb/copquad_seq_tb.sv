// ----------------------------------------------------------------------------
// copquad_seq_tb.sv    Self-checking wake bench, sequencer with model
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module copquad_seq_tb;

    localparam real PERIOD_NS  = 40.0;
    localparam real BRIDGE_NS  = 0.1;
    localparam int  SYNC       = 2;
    localparam int  RDY_CLOCKS = 75;
    localparam int  SHOWN      = 20;
    localparam real WATCHDOG   = 400_000.0;

    // ========================================================================
    // Model at tt, sequencer and wiring
    // ========================================================================
    real vdd  = 3.3;
    real vddl = 1.2;
    real vss  = 0.0;
    real vmid = 1.65;
    real vin  = 1.95;
    real lp, bp, hp, notch;

    logic       clk         = 1'b0;
    logic       rst_n       = 1'b0;
    logic       en          = 1'b0;
    logic [3:0] hold_cycles = 4'd0;
    logic       bias_en, hold, ready;
    logic       rdy_l, bias_rdy;
    logic       stretch     = 1'b0;
    logic       lost        = 1'b0;

    // EN_L and HOLD_L are active high on VDDL, through kit buffers in copquad's
    // own benches, and HOLD_L high holds the capacitors at VMID.
    copquad_model model (
        .VIN    (vin),
        .VMID   (vmid),
        .LP     (lp),
        .BP     (bp),
        .HP     (hp),
        .NOTCH  (notch),
        .EN_L   (bias_en),
        .HOLD_L (hold),
        .AP_L   (1'b0),
        .TRIM_L (5'd17),
        .RDY_L  (rdy_l),
        .VDD    (vdd),
        .VDDL   (vddl),
        .VSS    (vss)
    );

    // The flag reaches the sequencer 0.1 ns late, as through the input bridge
    // of the wake testbench, so that a model step on a clock edge cannot race
    // the synchroniser. stretch holds it high like a slow-falling flag, lost
    // pulls it low like a bias that drops out.
    assign #(BRIDGE_NS) bias_rdy = (rdy_l || stretch) && !lost;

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

    always #(PERIOD_NS / 2.0) clk = ~clk;

    // ========================================================================
    // Reference wake order
    // ========================================================================
    // Each input reaches the phases SYNC clocks after the edge that samples it,
    // and reset clears that history as it clears the synchronisers.
    typedef enum int {OFF, BIASING, HOLDING, RELEASING, ON} phase_t;

    phase_t          phase    = OFF;
    logic [SYNC-1:0] en_seen  = '0;
    logic [SYNC-1:0] rdy_seen = '0;
    logic            en_now, rdy_now;
    logic            en_was   = 1'b0;
    logic            in_reset = 1'b0;
    int              held     = 0;
    int              length   = 0;
    int              edges    = 0;

    int              en_drops   [0:4];
    int              rdy_losses [0:4];
    int              resets     [0:4];

    // last sampled edges of the inputs
    logic            en_sample  = 1'b0;
    logic            rdy_sample = 1'b0;
    int              en_rise_edge  = 0;
    int              rdy_rise_edge = 0;

    initial begin
        for (int p = 0; p < 5; p++) begin
            en_drops[p]   = 0;
            rdy_losses[p] = 0;
            resets[p]     = 0;
        end
    end

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            if (!in_reset)
                resets[phase]++;
            in_reset   = 1'b1;
            phase      = OFF;
            en_seen    = '0;
            rdy_seen   = '0;
            en_was     = 1'b0;
            en_sample  = 1'b0;
            rdy_sample = 1'b0;
        end else begin
            in_reset = 1'b0;
            edges++;

            if (en && !en_sample)
                en_rise_edge = edges;
            if (bias_rdy && !rdy_sample)
                rdy_rise_edge = edges;
            en_sample  = en;
            rdy_sample = bias_rdy;

            en_now   = en_seen[SYNC-1];
            rdy_now  = rdy_seen[SYNC-1];
            en_seen  = {en_seen[SYNC-2:0], en};
            rdy_seen = {rdy_seen[SYNC-2:0], bias_rdy};

            if (en_was && !en_now)
                en_drops[phase]++;
            if (en_now && !rdy_now && phase >= HOLDING)
                rdy_losses[phase]++;
            en_was = en_now;

            if (!en_now || (!rdy_now && phase >= HOLDING)) begin
                phase = OFF;
            end else begin
                case (phase)
                    OFF:
                        if (!rdy_now)
                            phase = BIASING;
                    BIASING:
                        if (rdy_now) begin
                            phase  = HOLDING;
                            held   = 1;
                            length = (hold_cycles == 4'd0) ? 8 : hold_cycles;
                        end
                    HOLDING:
                        if (held == length)
                            phase = RELEASING;
                        else
                            held++;
                    RELEASING:
                        phase = ON;
                    default: ;
                endcase
            end
        end
    end

    // ========================================================================
    // Checks
    // ========================================================================
    int   failures = 0;
    int   wakes [0:15];
    logic bias_en_q = 1'b0;
    logic hold_q    = 1'b1;
    logic ready_q   = 1'b0;
    int   hold_fall_edge = 0;

    initial
        for (int n = 0; n < 16; n++)
            wakes[n] = 0;

    function automatic void fail(input string what);
        failures++;
        if (failures <= SHOWN)
            $display("FAIL %0.1f ns: %s", $realtime, what);
    endfunction

    // every output against the reference, once its clock edge has settled
    always @(negedge clk) begin
        if (rst_n === 1'b1) begin
            if (bias_en !== (phase != OFF) || hold !== (phase <= HOLDING) || ready !== (phase == ON))
                fail($sformatf("outputs %b%b%b (bias_en hold ready) in phase %s",
                               bias_en, hold, ready, phase.name()));

            if (!bias_en && (!hold || ready))
                fail("hold released or ready with the bias off");
            if (ready && hold)
                fail("ready while held");

            if (bias_en && !bias_en_q && edges - en_rise_edge < SYNC)
                fail($sformatf("bias_en %0d clocks after en", edges - en_rise_edge));

            // held clocks, from the edge that first samples the flag
            if (!hold && hold_q && bias_en) begin
                hold_fall_edge = edges;
                if (edges - rdy_rise_edge - SYNC != length_of(hold_cycles))
                    fail($sformatf("held %0d clocks with hold_cycles %0d",
                                   edges - rdy_rise_edge - SYNC, hold_cycles));
                else
                    wakes[hold_cycles]++;
            end

            if (ready && !ready_q && edges != hold_fall_edge + 1)
                fail($sformatf("ready %0d clocks after the release", edges - hold_fall_edge));
        end

        bias_en_q = bias_en;
        hold_q    = hold;
        ready_q   = ready;
    end

    // asynchronous reset, checked within a nanosecond
    always @(negedge rst_n) begin
        #1;
        if (bias_en !== 1'b0 || hold !== 1'b1 || ready !== 1'b0)
            fail($sformatf("outputs %b%b%b (bias_en hold ready) 1 ns into reset",
                           bias_en, hold, ready));
    end

    function automatic int length_of(input logic [3:0] cycles);
        return (cycles == 4'd0) ? 8 : cycles;
    endfunction

    // ========================================================================
    // Stimulus
    // ========================================================================
    task automatic clocks(input int count);
        repeat (count) @(negedge clk);
    endtask

    task automatic wait_phase(input phase_t target, input int limit);
        int waited = 0;
        while (phase != target && waited < limit) begin
            @(negedge clk);
            waited++;
        end
        if (phase != target)
            fail($sformatf("no %s within %0d clocks", target.name(), limit));
    endtask

    // the last hold clock but one, counted on the reference
    task automatic wait_before_release(input int limit);
        int waited = 0;
        while (!(phase == HOLDING && held == length - 1) && waited < limit) begin
            @(negedge clk);
            waited++;
        end
        if (waited >= limit)
            fail("hold count never reached its last clock but one");
    endtask

    task automatic wake(input logic [3:0] cycles);
        hold_cycles = cycles;
        en          = 1'b1;
        wait_phase(ON, RDY_CLOCKS + 40);
        clocks(4);
    endtask

    // en low, then wait until the flag has gone
    task automatic sleep();
        int waited = 0;
        en = 1'b0;
        clocks(SYNC + 1);
        while (bias_rdy !== 1'b0 && waited < RDY_CLOCKS) begin
            @(negedge clk);
            waited++;
        end
        if (bias_rdy !== 1'b0)
            fail("flag still high long after enable dropped");
        clocks(SYNC + 2);
    endtask

    task automatic reset_pulse();
        #5 rst_n = 1'b0;
        @(negedge clk);
        #5 rst_n = 1'b1;
        @(negedge clk);
    endtask

    initial begin
        #(WATCHDOG);
        fail("watchdog");
        finish();
    end

    task automatic finish();
        phase_t named;

        for (int p = OFF; p <= ON; p++) begin
            named = phase_t'(p);
            if (en_drops[p] == 0)
                fail($sformatf("enable never dropped in %s", named.name()));
            if (resets[p] == 0)
                fail($sformatf("never reset in %s", named.name()));
            if (p >= HOLDING && rdy_losses[p] == 0)
                fail($sformatf("flag never lost in %s", named.name()));
        end
        for (int n = 0; n < 16; n++)
            if (wakes[n] == 0)
                fail($sformatf("no full wake with hold_cycles %0d", n));

        $write("wakes by hold_cycles 0..15:");
        for (int n = 0; n < 16; n++)
            $write(" %0d", wakes[n]);
        $display("");
        $display("phases                     OFF BIASING HOLDING RELEASING ON");
        $display("enable drops by phase      %0d %0d %0d %0d %0d",
                 en_drops[0], en_drops[1], en_drops[2], en_drops[3], en_drops[4]);
        $display("resets by phase            %0d %0d %0d %0d %0d",
                 resets[0], resets[1], resets[2], resets[3], resets[4]);
        $display("flag losses by phase       %0d %0d %0d %0d %0d",
                 rdy_losses[0], rdy_losses[1], rdy_losses[2], rdy_losses[3], rdy_losses[4]);
        $display("logic.failures = %0d", failures);
        $finish;
    endtask

    // the named counts first
    logic [3:0] order [0:15] = '{0, 1, 8, 15, 2, 3, 4, 5, 6, 7, 9, 10, 11, 12, 13, 14};

    initial begin
        // reset, idle
        clocks(4);
        #5 rst_n = 1'b1;
        clocks(4);

        // every hold count
        foreach (order[n]) begin
            wake(order[n]);
            sleep();
        end

        // enable dropped in each phase
        hold_cycles = 4'd8;

        stretch = 1'b1;
        en      = 1'b1;
        clocks(8);
        en      = 1'b0;
        clocks(SYNC + 2);
        stretch = 1'b0;
        clocks(SYNC + 2);

        en = 1'b1;
        wait_phase(BIASING, SYNC + 4);
        sleep();

        en = 1'b1;
        wait_phase(HOLDING, RDY_CLOCKS + 10);
        clocks(2);
        sleep();

        en = 1'b1;
        wait_before_release(RDY_CLOCKS + 20);
        sleep();

        wake(4'd8);
        sleep();

        // flag lost with enable high
        en = 1'b1;
        wait_phase(HOLDING, RDY_CLOCKS + 10);
        clocks(2);
        lost = 1'b1;
        clocks(4);
        lost = 1'b0;
        wait_phase(ON, 2 * RDY_CLOCKS + 40);
        sleep();
        en = 1'b1;
        wait_before_release(RDY_CLOCKS + 20);
        lost = 1'b1;
        clocks(4);
        lost = 1'b0;
        wait_phase(ON, 2 * RDY_CLOCKS + 40);
        clocks(4);
        lost = 1'b1;
        clocks(4);
        lost = 1'b0;
        wait_phase(ON, 2 * RDY_CLOCKS + 40);
        sleep();

        // reset in each phase, enable left high
        stretch = 1'b1;
        en      = 1'b1;
        clocks(4);
        reset_pulse();
        stretch = 1'b0;
        wait_phase(BIASING, RDY_CLOCKS);
        clocks(3);
        reset_pulse();
        wait_phase(HOLDING, 2 * RDY_CLOCKS + 10);
        clocks(3);
        reset_pulse();
        wait_before_release(2 * RDY_CLOCKS + 20);
        clocks(2);
        reset_pulse();
        wait_phase(ON, 2 * RDY_CLOCKS + 40);
        clocks(3);
        reset_pulse();
        wait_phase(ON, 2 * RDY_CLOCKS + 40);
        sleep();

        // slow-falling flag: enable comes back while it is still high
        wake(4'd8);
        en      = 1'b0;
        stretch = 1'b1;
        clocks(5);
        en      = 1'b1;
        #1500 stretch = 1'b0;
        wait_phase(ON, RDY_CLOCKS + 40);
        sleep();

        finish();
    end

endmodule
