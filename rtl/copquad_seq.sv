// ----------------------------------------------------------------------------
// copquad_seq.sv    Wake sequencer for the biquad, 1.2 V logic
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module copquad_seq (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       en,
    input  logic       bias_rdy,
    input  logic [3:0] hold_cycles,
    output logic       bias_en,
    output logic       hold,
    output logic       ready
);

    typedef enum logic [2:0] {
        IDLE    = 3'd0,
        BIAS    = 3'd1,
        HOLD    = 3'd2,
        RELEASE = 3'd3,
        READY   = 3'd4
    } state_t;

    localparam logic [3:0] DEFAULT_HOLD = 4'd8;

    logic [1:0] en_sync;
    logic [1:0] rdy_sync;
    logic       en_s;
    logic       rdy_s;

    state_t     state;
    state_t     state_next;
    logic [3:0] count;
    logic [3:0] count_next;
    logic [3:0] hold_length;

    // synchronisers
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            en_sync  <= 2'b00;
            rdy_sync <= 2'b00;
        end else begin
            en_sync  <= {en_sync[0], en};
            rdy_sync <= {rdy_sync[0], bias_rdy};
        end
    end

    assign en_s        = en_sync[1];
    assign rdy_s       = rdy_sync[1];
    assign hold_length = (hold_cycles == 4'd0) ? DEFAULT_HOLD : hold_cycles;

    // next state
    // A new wake waits in IDLE until the ready flag of the last one has gone,
    // so a slow-falling flag can never start the hold count early.
    always_comb begin
        state_next = state;
        count_next = count;

        case (state)
            IDLE: begin
                if (en_s && !rdy_s)
                    state_next = BIAS;
            end

            BIAS: begin
                if (!en_s) begin
                    state_next = IDLE;
                end else if (rdy_s) begin
                    state_next = HOLD;
                    count_next = hold_length - 4'd1;
                end
            end

            HOLD: begin
                if (!en_s || !rdy_s)
                    state_next = IDLE;
                else if (count == 4'd0)
                    state_next = RELEASE;
                else
                    count_next = count - 4'd1;
            end

            RELEASE: begin
                if (!en_s || !rdy_s)
                    state_next = IDLE;
                else
                    state_next = READY;
            end

            READY: begin
                if (!en_s || !rdy_s)
                    state_next = IDLE;
            end

            default: state_next = IDLE;
        endcase
    end

    // state and registered outputs
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state   <= IDLE;
            count   <= 4'd0;
            bias_en <= 1'b0;
            hold    <= 1'b1;
            ready   <= 1'b0;
        end else begin
            state   <= state_next;
            count   <= count_next;
            bias_en <= (state_next != IDLE);
            hold    <= (state_next == IDLE) || (state_next == BIAS) || (state_next == HOLD);
            ready   <= (state_next == READY);
        end
    end

endmodule
