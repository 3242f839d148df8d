// ----------------------------------------------------------------------------
// copquad_model.sv    Real-number model of the biquad and its wake-up
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module copquad_model #(
    // CFOA in the LP position, cfoa bench loads
    parameter real ALPHA      = 0.98908,     // Y-X gain
    parameter real K          = 1.6679,      // X-Z current gain
    parameter real BETA       = 0.91988,     // Z-W gain into r2 || r5
    parameter real RX         = 2139.5,      // ohm
    parameter real RW         = 607.48,      // ohm
    parameter real CZ         = 0.2068e-12,  // F, Z node and its wire
    parameter real RZ         = 2.64e6,      // ohm, Z node
    parameter real TX         = 1.286e-9,    // s, Y-X delay at fo
    parameter real TK         = 4.367e-9,    // s, X-Z delay at fo
    parameter real TW         = 1.996e-9,    // s, Z-W delay at fo
    parameter real X_OFFSET   = 1.74e-3,     // V, X - Y
    parameter real W_OFFSET   = 4.42e-3,     // V, W - Z
    parameter real SWING_LOW  = 0.745,       // V, lowest W above VSS
    parameter real SWING_HIGH = 0.750,       // V, highest W below VDD

    // kit passives at the corner
    parameter real R          = 15994.3,     // ohm, r1 to r6
    parameter real RQ         = 13280.5,     // ohm
    parameter real RI         = 23851.1,     // ohm, integrator R1 and R2
    parameter real C          = 10.0009e-12, // F, C1 and C2

    // wake-up, from EN_L high
    parameter real T_BIAS     = 374.0,       // ns, every bias line within 5 %
    parameter real T_RDY      = 640.0,       // ns, RDY_L high

    // supplies the model takes as present
    parameter real VDD_MIN    = 2.9,         // V
    parameter real VDDL_MIN   = 0.75,        // V, VDDL-loss detector threshold

    parameter real STEP       = 1.0          // ns, fixed internal time step
) (
    input  real  VIN, VMID,
    output real  LP, BP, HP, NOTCH,
    input  logic EN_L, HOLD_L,
    output logic RDY_L,
    input  real  VDD, VDDL, VSS
);

    // ========================================================================
    // Loaded gains
    // ========================================================================
    // BETA is measured into r2 || r5. The unloaded gain is rescaled for the
    // load of each output, taking the X node it drives as a virtual ground.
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

    // integrators
    localparam real C_INT     = C + CZ;
    localparam real TAU_LEAK  = C_INT * RZ;

    // Each CFOA's phase lag at fo is carried as a first-order lag. The
    // summer reads its inputs one step late to break the loop, so its lag
    // is one step shorter.
    localparam real T_SUMMER  = TK + TW;
    localparam real T_INT     = TX + TK + TW;
    localparam real T_LOOP    = T_SUMMER - DT;

    // ========================================================================
    // State
    // ========================================================================
    real vin_old;
    real hp, hp_in_old;
    real z2, i_z2_old, bp, bp_in_old;
    real z3, i_z3_old, lp, lp_in_old;
    real notch, notch_in_old;

    logic supplied, enabled, biased, held;
    real  t_enable;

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

    initial begin
        if (T_LOOP <= 0.0)
            $fatal(1, "copquad_model: STEP %0.3f ns is not shorter than the summer lag %0.3f ns",
                   STEP, T_SUMMER * 1.0e9);
        vin_old = 0.0;
        hp = 0.0;    hp_in_old = 0.0;
        z2 = 0.0;    i_z2_old  = 0.0;  bp = 0.0;  bp_in_old = 0.0;
        z3 = 0.0;    i_z3_old  = 0.0;  lp = 0.0;  lp_in_old = 0.0;
        notch = 0.0; notch_in_old = 0.0;
        supplied = 1'b0;
        enabled  = 1'b0;
        biased   = 1'b0;
        held     = 1'b1;
        t_enable = 0.0;
        RDY_L    = 1'b0;
        LP = 0.0;  BP = 0.0;  HP = 0.0;  NOTCH = 0.0;
    end

    // ========================================================================
    // Time step
    // ========================================================================
    always begin : run
        real vin, low, high, hp_in, i_z2, bp_in, i_z3, lp_in, notch_in;
        real z_low, z_high;

        #(STEP);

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

        vin  = VIN - VMID;
        low  = VSS + SWING_LOW - VMID;
        high = VDD - SWING_HIGH - VMID;

        if (biased) begin
            // A1 summer, HP
            hp_in = -G_HP * (vin_old + lp + R / RQ * bp)
                    + G_HP * R * X_OFFSET / R_X1 + W_OFFSET;
            hp = limit(section(hp, hp_in, hp_in_old, 1.0, T_LOOP), low, high);
            hp_in_old = hp_in;

            // A2 integrator, BP
            z_low  = (low - W_OFFSET) / BETA_BP;
            z_high = (high - W_OFFSET) / BETA_BP;
            i_z2 = K * (ALPHA * hp + X_OFFSET) / (RI + RX);
            z2 = held ? 0.0 : limit(section(z2, i_z2, i_z2_old, RZ, TAU_LEAK), z_low, z_high);
            i_z2_old = held ? 0.0 : i_z2;
            bp_in = BETA_BP * z2 + W_OFFSET;
            bp = limit(section(bp, bp_in, bp_in_old, 1.0, T_INT), low, high);
            bp_in_old = bp_in;

            // A3 integrator, LP
            z_low  = (low - W_OFFSET) / BETA_LP;
            z_high = (high - W_OFFSET) / BETA_LP;
            i_z3 = K * (ALPHA * bp + X_OFFSET) / (RI + RX);
            z3 = held ? 0.0 : limit(section(z3, i_z3, i_z3_old, RZ, TAU_LEAK), z_low, z_high);
            i_z3_old = held ? 0.0 : i_z3;
            lp_in = BETA_LP * z3 + W_OFFSET;
            lp = limit(section(lp, lp_in, lp_in_old, 1.0, T_INT), low, high);
            lp_in_old = lp_in;

            // A4 notch summer
            notch_in = -G_NO * (hp + lp) + G_NO * R * X_OFFSET / R_X4 + W_OFFSET;
            notch = limit(section(notch, notch_in, notch_in_old, 1.0, T_SUMMER), low, high);
            notch_in_old = notch_in;
        end else begin
            // Unbiased, the outputs float on the resistors back to VIN and
            // NOTCH, which drives no resistor, is taken at VMID. Z nodes keep
            // their charge unless held.
            hp = vin;     hp_in_old = vin;
            bp = vin;     bp_in_old = vin;
            lp = vin;     lp_in_old = vin;
            notch = 0.0;  notch_in_old = 0.0;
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
