// ----------------------------------------------------------------------------
// copquad_model.sv    Real-number model of the biquad and its wake-up
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module copquad_model #(
    // CFOA in the LP position, cfoa bench loads
    parameter real ALPHA      = 0.98925,     // Y-X gain
    parameter real K          = 1.6679,      // X-Z current gain
    parameter real BETA       = 0.91987,     // Z-W gain into r2 || r5
    parameter real RX         = 2143.9,      // ohm
    parameter real RW         = 611.23,      // ohm
    parameter real CZ         = 0.2107e-12,  // F, Z node and its wire
    parameter real RZ         = 61.2e6,      // ohm, Z node
    parameter real X_OFFSET   = 1.74e-3,     // V, X - Y
    parameter real W_OFFSET   = 4.42e-3,     // V, W - Z
    parameter real SWING_LOW  = 0.746,       // V, lowest W above VSS
    parameter real SWING_HIGH = 0.750,       // V, highest W below VDD

    // delay of each position at fo, input to output
    parameter real T_HP       = 11.01e-9,    // s, A1 summer
    parameter real T_BP       = 5.94e-9,     // s, A2 integrator
    parameter real T_LP       = 6.51e-9,     // s, A3 integrator
    parameter real T_NOTCH    = 10.89e-9,    // s, A4 summer

    // kit passives, trim arrays and wake switch at the corner
    parameter real R          = 15994.3,     // ohm, r1 to r6
    parameter real RQ         = 13280.5,     // ohm
    parameter real RI         = 23851.1,     // ohm, integrator R1 and R2
    parameter real C_CODE0    = 7.0665e-12,  // F, C1 and C2 at trim code 0
    parameter real C_BIT0     = 0.17258e-12, // F, added by segment 0
    parameter real C_BIT1     = 0.34518e-12, // F, added by segment 1
    parameter real C_BIT2     = 0.69037e-12, // F, added by segment 2
    parameter real C_BIT3     = 1.38301e-12, // F, added by segment 3
    parameter real C_BIT4     = 2.76663e-12, // F, added by segment 4
    parameter real R_HOLD     = 662.5,       // ohm, wake switch on, at VMID

    // wake-up, from EN_L high
    parameter real T_BIAS     = 374.0,       // ns, every bias line within 5 %
    parameter real T_RDY      = 640.0,       // ns, RDY_L high

    // supplies the model takes as present
    parameter real VDD_MIN    = 2.9,         // V
    parameter real VDDL_MIN   = 0.75,        // V, VDDL-loss detector threshold

    parameter real STEP       = 1.0          // ns, fixed internal time step
) (
    input  real        VIN, VMID,
    output real        LP, BP, HP, NOTCH,
    input  logic       EN_L, HOLD_L,
    input  logic [4:0] TRIM_L,
    output logic       RDY_L,
    input  real        VDD, VDDL, VSS
);

    // ========================================================================
    // Loaded gains
    // ========================================================================
    // BETA is measured into r2 || r5. The unloaded gain is rescaled for the
    // resistive load of each output.
    localparam real DT        = STEP * 1.0e-9;
    localparam real R_LP_LOAD = R / 2.0;
    localparam real BETA_OPEN = BETA * (R_LP_LOAD + RW) / R_LP_LOAD;
    localparam real BETA_HP   = BETA_OPEN * R / (R + RW);
    localparam real BETA_BP   = BETA_OPEN * RQ / (RQ + RW);
    localparam real BETA_LP   = BETA;
    localparam real BETA_NO   = BETA_OPEN;

    // summers, r1 || r2 || rq at X1 and r4 || r5 at X4
    localparam real R_X1      = 1.0 / (2.0 / R + 1.0 / RQ);
    localparam real R_X4      = R / 2.0;
    localparam real G_HP      = K * BETA_HP * R_X1 / (R_X1 + RX);
    localparam real G_NO      = K * BETA_NO * R_X4 / (R_X4 + RX);

    // X1 and X4 sit behind Rx, so they move with the signals summed there.
    // An output's load resistor returns to that X node and not to VMID, and
    // Rw passes this share of the X voltage to the output. Left out, the
    // current of r4 into X4 through Rw of A1 makes LP 0.3 % low at DC.
    localparam real X_SHARE_1 = RX / (R_X1 + RX);
    localparam real X_SHARE_4 = RX / (R_X4 + RX);
    localparam real HP_FROM_X = RW / (R + RW);
    localparam real BP_FROM_X = RW / (RQ + RW);
    localparam real LP_FROM_X = RW / (R_LP_LOAD + RW);

    // Held, each Z node leaks through the wake switch, which the Z current
    // crosses, so the capacitor starts from that drop on release.
    localparam real R_HELD    = RZ * R_HOLD / (RZ + R_HOLD);

    // Each position's excess phase is carried as a pure delay, because a
    // first-order lag of the same phase at fo loses gain above it and moves
    // Q. The summer reads its inputs one step late to break the loop, so its
    // delay line is one step shorter.
    localparam integer DEPTH  = 64;
    localparam real D_HP      = T_HP / DT - 1.0;
    localparam real D_BP      = T_BP / DT;
    localparam real D_LP      = T_LP / DT;
    localparam real D_NOTCH   = T_NOTCH / DT;
    localparam integer LINE_HP    = 0;
    localparam integer LINE_BP    = 1;
    localparam integer LINE_LP    = 2;
    localparam integer LINE_NOTCH = 3;

    // ========================================================================
    // State
    // ========================================================================
    real vin_old;
    real hp;
    real z2, i_z2_old, bp;
    real z3, i_z3_old, lp;
    real notch;

    logic       supplied, enabled, biased, held;
    real        t_enable;
    logic [4:0] code, trim_seen;
    logic       supplied_seen;
    real        tau_leak, tau_held;

    // four delay lines of DEPTH steps, written together at index head
    real    line [0:4 * DEPTH - 1];
    integer head;

    // First-order section y' = (gain u - y) / tau, trapezoidal over one step
    function automatic real section(input real y, input real u, input real u_old,
                                    input real gain, input real tau);
        real h;
        h = DT / (2.0 * tau);
        return (y * (1.0 - h) + h * gain * (u + u_old)) / (1.0 + h);
    endfunction

    function automatic real limit(input real v, input real low, input real high);
        return (v < low) ? low : ((v > high) ? high : v);
    endfunction

    // Integrating capacitance at a trim code, with the Z node
    function automatic real capacitance(input logic [4:0] trim);
        return C_CODE0 + CZ + (trim[0] ? C_BIT0 : 0.0) + (trim[1] ? C_BIT1 : 0.0)
               + (trim[2] ? C_BIT2 : 0.0) + (trim[3] ? C_BIT3 : 0.0) + (trim[4] ? C_BIT4 : 0.0);
    endfunction

    // Write u into a line and read it back delay steps ago, between samples
    // by linear interpolation
    function automatic real delayed(input integer which, input real u, input real delay);
        integer whole, newer, older;
        real    part;
        line[which * DEPTH + head] = u;
        whole = $rtoi(delay);
        part  = delay - whole;
        newer = which * DEPTH + (head - whole + DEPTH) % DEPTH;
        older = which * DEPTH + (head - whole - 1 + DEPTH) % DEPTH;
        return (1.0 - part) * line[newer] + part * line[older];
    endfunction

    task automatic fill(input integer which, input real u);
        integer n;
        for (n = 0; n < DEPTH; n++)
            line[which * DEPTH + n] = u;
    endtask

    initial begin : start
        integer n;
        if (D_HP < 0.0)
            $fatal(1, "copquad_model: STEP %0.3f ns is longer than the summer delay %0.3f ns",
                   STEP, T_HP * 1.0e9);
        if (D_BP < 0.0 || D_LP < 0.0 || D_NOTCH < 0.0)
            $fatal(1, "copquad_model: a negative position delay");
        if (D_HP > DEPTH - 2 || D_BP > DEPTH - 2 || D_LP > DEPTH - 2 || D_NOTCH > DEPTH - 2)
            $fatal(1, "copquad_model: a position delay exceeds %0d steps", DEPTH - 2);
        for (n = 0; n < 4 * DEPTH; n++)
            line[n] = 0.0;
        head = 0;
        vin_old = 0.0;
        hp = 0.0;
        z2 = 0.0;    i_z2_old  = 0.0;  bp = 0.0;
        z3 = 0.0;    i_z3_old  = 0.0;  lp = 0.0;
        notch = 0.0;
        supplied      = 1'b0;
        enabled       = 1'b0;
        biased        = 1'b0;
        held          = 1'b1;
        t_enable      = 0.0;
        code          = 5'd0;
        trim_seen     = 5'bx;
        supplied_seen = 1'b0;
        tau_leak      = capacitance(code) * RZ;
        tau_held      = capacitance(code) * R_HELD;
        RDY_L         = 1'b0;
        LP = 0.0;  BP = 0.0;  HP = 0.0;  NOTCH = 0.0;
    end

    // ========================================================================
    // Time step
    // ========================================================================
    always begin : run
        real vin, low, high, hp_in, i_z2, bp_in, i_z3, lp_in, notch_in;
        real z_low, z_high, x1, x4;

        #(STEP);
        head = (head + 1) % DEPTH;

        // wake-up
        supplied = (VDD - VSS >= VDD_MIN) && (VDDL - VSS >= VDDL_MIN);
        if (supplied && EN_L === 1'b1) begin
            if (!enabled)
                t_enable = $realtime;
            enabled = 1'b1;
        end else begin
            enabled = 1'b0;
        end
        biased = enabled && ($realtime - t_enable >= T_BIAS);
        RDY_L  = enabled && ($realtime - t_enable >= T_RDY);

        // An unknown HOLD_L, or VDDL lost, holds like the level shifter's safe state.
        held = (HOLD_L !== 1'b0) || !supplied;

        // An unknown trim bit reads as 0, the state that VDDL lost forces on
        // every bit. A new code takes effect at once and keeps Z, so it must
        // change only while held, as in the circuit.
        if (TRIM_L !== trim_seen || supplied !== supplied_seen) begin
            for (int bit_index = 0; bit_index < 5; bit_index++)
                code[bit_index] = supplied && TRIM_L[bit_index] === 1'b1;
            tau_leak = capacitance(code) * RZ;
            tau_held = capacitance(code) * R_HELD;
            trim_seen = TRIM_L;
            supplied_seen = supplied;
        end

        vin  = VIN - VMID;
        low  = VSS + SWING_LOW - VMID;
        high = VDD - SWING_HIGH - VMID;

        if (biased) begin
            // summing nodes, from the same step-old values as the summers
            x1 = X_SHARE_1 * (R_X1 * ((vin_old + lp) / R + bp / RQ) - X_OFFSET) + X_OFFSET;
            x4 = X_SHARE_4 * ((hp + lp) / 2.0 - X_OFFSET) + X_OFFSET;

            // A1 summer, HP
            hp_in = -G_HP * (vin_old + lp + R / RQ * bp)
                    + G_HP * R * X_OFFSET / R_X1 + W_OFFSET + HP_FROM_X * x4;
            hp = limit(delayed(LINE_HP, hp_in, D_HP), low, high);

            // A2 integrator, BP
            z_low  = (low - W_OFFSET) / BETA_BP;
            z_high = (high - W_OFFSET) / BETA_BP;
            i_z2 = K * (ALPHA * hp + X_OFFSET) / (RI + RX);
            z2 = held ? section(z2, i_z2, i_z2_old, R_HELD, tau_held)
                      : limit(section(z2, i_z2, i_z2_old, RZ, tau_leak), z_low, z_high);
            i_z2_old = i_z2;
            bp_in = BETA_BP * z2 + W_OFFSET + BP_FROM_X * x1;
            bp = limit(delayed(LINE_BP, bp_in, D_BP), low, high);

            // A3 integrator, LP
            z_low  = (low - W_OFFSET) / BETA_LP;
            z_high = (high - W_OFFSET) / BETA_LP;
            i_z3 = K * (ALPHA * bp + X_OFFSET) / (RI + RX);
            z3 = held ? section(z3, i_z3, i_z3_old, R_HELD, tau_held)
                      : limit(section(z3, i_z3, i_z3_old, RZ, tau_leak), z_low, z_high);
            i_z3_old = i_z3;
            lp_in = BETA_LP * z3 + W_OFFSET + LP_FROM_X * (x1 + x4) / 2.0;
            lp = limit(delayed(LINE_LP, lp_in, D_LP), low, high);

            // A4 notch summer
            notch_in = -G_NO * (hp + lp) + G_NO * R * X_OFFSET / R_X4 + W_OFFSET;
            notch = limit(delayed(LINE_NOTCH, notch_in, D_NOTCH), low, high);
        end else begin
            // Unbiased, the outputs float on the resistors back to VIN and
            // NOTCH, which drives no resistor, is taken at VMID. Z nodes keep
            // their charge unless held.
            hp = vin;
            bp = vin;
            lp = vin;
            notch = 0.0;
            fill(LINE_HP, vin);
            fill(LINE_BP, vin);
            fill(LINE_LP, vin);
            fill(LINE_NOTCH, 0.0);
            if (held) begin
                z2 = 0.0;
                z3 = 0.0;
            end
            i_z2_old = 0.0;
            i_z3_old = 0.0;
        end
        vin_old = vin;

        HP    = VMID + hp;
        BP    = VMID + bp;
        LP    = VMID + lp;
        NOTCH = VMID + notch;
    end

endmodule
