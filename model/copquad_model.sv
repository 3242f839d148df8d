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
    parameter real RW         = 611.22,      // ohm
    parameter real CZ         = 0.2107e-12,  // F, Z node and its wire
    parameter real RZ         = 60.8e6,      // ohm, Z node
    parameter real X_OFFSET   = 1.73e-3,     // V, X - Y
    parameter real W_OFFSET   = 4.42e-3,     // V, W - Z
    parameter real SWING_LOW  = 0.746,       // V, lowest W above VSS
    parameter real SWING_HIGH = 0.750,       // V, highest W below VDD

    // delay of each position at fo, input to output
    parameter real T_HP       = 11.02e-9,    // s, A1 summer
    parameter real T_BP       = 6.51e-9,     // s, A2 integrator
    parameter real T_LP       = 6.80e-9,     // s, A3 integrator
    parameter real T_NOTCH    = 10.13e-9,    // s, A4 summer, notch mode
    parameter real T_AP       = 10.23e-9,    // s, A4 summer, all-pass mode

    // kit passives, trim arrays and wake switch at the corner
    parameter real R          = 15994.3,     // ohm, r1, r2, r4 and r5
    parameter real RQ         = 12983.3,     // ohm
    parameter real R3         = 14301.4,     // ohm, A1 gain
    parameter real R6         = 12117.5,     // ohm, A4 gain
    parameter real R7         = 12957.5,     // ohm, all-pass VIN weight
    parameter real R8         =  5268.6,     // ohm, all-pass BP weight
    parameter real RI         = 21822.3,     // ohm, integrator R1 and R2
    parameter real RZ1        =  1844.2,     // ohm, lead in series with C1
    parameter real RZ2        =   551.9,     // ohm, lead in series with C2
    parameter real C4         = 0.6032e-12,  // F, lead across r4
    parameter real C8         = 0.4889e-12,  // F, lead across r8
    parameter real RON_R      = 133.8,       // ohm, mode gate of r4 and of r5
    parameter real RON_7      = 112.7,       // ohm, mode gate of r7
    parameter real RON_8      = 56.3,        // ohm, mode gate of r8
    parameter real R_DUMMY    = 2102.3,      // ohm, dummy of the X4 input
    parameter real C_CODE0    = 7.0813e-12,  // F, C1 and C2 at trim code 0
    parameter real C_BIT0     = 0.17147e-12, // F, added by segment 0
    parameter real C_BIT1     = 0.34420e-12, // F, added by segment 1
    parameter real C_BIT2     = 0.68964e-12, // F, added by segment 2
    parameter real C_BIT3     = 1.38243e-12, // F, added by segment 3
    parameter real C_BIT4     = 2.76670e-12, // F, added by segment 4
    parameter real R_HOLD     = 662.5,       // ohm, wake switch on, at VMID

    // wake-up, from EN_L high
    parameter real T_BIAS     = 424.4,       // ns, every bias line within 5 %
    parameter real T_RDY      = 583.8,       // ns, RDY_L high

    // supplies the model takes as present
    parameter real VDD_MIN    = 2.9,         // V
    parameter real VDDL_MIN   = 0.75,        // V, VDDL-loss detector threshold

    parameter real STEP       = 1.0          // ns, fixed internal time step
) (
    input  real        VIN, VMID,
    output real        LP, BP, HP, NOTCH,
    input  logic       EN_L, HOLD_L, AP_L,
    input  logic [4:0] TRIM_L,
    output logic       RDY_L,
    input  real        VDD, VDDL, VSS
);

    // ========================================================================
    // ========================================================================
    // Loaded gains
    // ========================================================================
    // BETA is measured into r2 || r5 alone. The unloaded gain is rescaled
    // for the resistive load of each output, which the mode gates keep the
    // same in both modes: r4 on HP, rq and r8 on BP, r2 and r5 on LP.
    localparam real DT         = STEP * 1.0e-9;
    localparam real R4_PATH    = R + RON_R;
    localparam real R5_PATH    = R + RON_R;
    localparam real R7_PATH    = R7 + RON_7;
    localparam real R8_PATH    = R8 + RON_8;
    localparam real BETA_OPEN  = BETA * (1.0 + 2.0 * RW / R);
    localparam real G_HP_LOAD  = 1.0 / R4_PATH;
    localparam real G_BP_LOAD  = 1.0 / RQ + 1.0 / R8_PATH;
    localparam real G_LP_LOAD  = 1.0 / R + 1.0 / R5_PATH;
    localparam real BETA_HP    = BETA_OPEN / (1.0 + RW * G_HP_LOAD);
    localparam real BETA_BP    = BETA_OPEN / (1.0 + RW * G_BP_LOAD);
    localparam real BETA_LP    = BETA_OPEN / (1.0 + RW * G_LP_LOAD);
    localparam real BETA_NO    = BETA_OPEN;

    // summers: r1 || r2 || rq at X1, r4 || r5 at X4 in the notch mode and
    // r7 || r8 in the all-pass mode, each gain per ohm of its Z resistor
    localparam real R_X1       = 1.0 / (2.0 / R + 1.0 / RQ);
    localparam real R_X4       = 1.0 / (1.0 / R4_PATH + 1.0 / R5_PATH);
    localparam real R_X4_AP    = 1.0 / (1.0 / R7_PATH + 1.0 / R8_PATH);
    localparam real G_HP       = K * BETA_HP * R3 / R * R_X1 / (R_X1 + RX);
    localparam real G_NO       = K * BETA_NO * R_X4 / (R_X4 + RX);
    localparam real G_AP       = K * BETA_NO * R_X4_AP / (R_X4_AP + RX);

    // X1 and X4 sit behind Rx, so they move with the signals summed there.
    // An output's load resistor returns to that X node or to the dummy that
    // stands in for X4, and Rw passes this share of its voltage to the
    // output. Left out, the current of r4 into X4 through Rw of A1 makes LP
    // 0.3 % low at DC.
    localparam real X_SHARE_1  = RX / (R_X1 + RX);
    localparam real X_SHARE_4  = RX / (R_X4 + RX);
    localparam real X_SHARE_AP = RX / (R_X4_AP + RX);
    localparam real D_SHARE_4  = R_DUMMY / (R_X4 + R_DUMMY);
    localparam real D_SHARE_AP = R_DUMMY / (R_X4_AP + R_DUMMY);
    localparam real HP_FROM_4  = RW / R4_PATH / (1.0 + RW * G_HP_LOAD);
    localparam real BP_FROM_1  = RW / RQ / (1.0 + RW * G_BP_LOAD);
    localparam real BP_FROM_8  = RW / R8_PATH / (1.0 + RW * G_BP_LOAD);
    localparam real LP_FROM_1  = RW / R / (1.0 + RW * G_LP_LOAD);
    localparam real LP_FROM_5  = RW / R5_PATH / (1.0 + RW * G_LP_LOAD);

    // C4 and C8 lead the currents of r4 and r8, less the share of the gate
    localparam real TAU_C4     = C4 * R * R / R4_PATH;
    localparam real TAU_C8     = C8 * R8 * R8 / R8_PATH;

    // Held, each Z node leaks through the wake switch, which the Z current
    // crosses, so the capacitor starts from that drop on release.
    localparam real R_HELD     = RZ * R_HOLD / (RZ + R_HOLD);

    // Each position's excess phase is carried as a pure delay, because a
    // first-order lag of the same phase at fo loses gain above it and moves
    // Q. The summer reads its inputs one step late to break the loop, so its
    // delay line is one step shorter.
    localparam integer DEPTH  = 64;
    localparam real D_HP      = T_HP / DT - 1.0;
    localparam real D_BP      = T_BP / DT;
    localparam real D_LP      = T_LP / DT;
    localparam real D_NOTCH   = T_NOTCH / DT;
    localparam real D_AP      = T_AP / DT;
    localparam integer LINE_HP    = 0;
    localparam integer LINE_BP    = 1;
    localparam integer LINE_LP    = 2;
    localparam integer LINE_NOTCH = 3;

    // ========================================================================
    // State
    // ========================================================================
    real vin_old;
    real hp, hp_old, hp_led;
    real c1, z2, i_z2_old, bp, bp_old, bp_led;
    real c2, z3, i_z3_old, lp;
    real notch;

    logic       supplied, enabled, biased, held, all_pass;
    real        t_enable;
    logic [4:0] code, trim_seen;
    logic       supplied_seen;
    real        share_1, share_2;
    real        tau_leak_1, tau_held_1, tau_leak_2, tau_held_2;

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

    // First-order lead u + tau u', the slope taken over the last step
    function automatic real lead(input real u, input real u_old, input real tau);
        return u + tau * (u - u_old) / DT;
    endfunction

    function automatic real limit(input real v, input real low, input real high);
        return (v < low) ? low : ((v > high) ? high : v);
    endfunction

    // Array capacitance at a trim code, without the Z node
    function automatic real capacitance(input logic [4:0] trim);
        return C_CODE0 + (trim[0] ? C_BIT0 : 0.0) + (trim[1] ? C_BIT1 : 0.0)
               + (trim[2] ? C_BIT2 : 0.0) + (trim[3] ? C_BIT3 : 0.0) + (trim[4] ? C_BIT4 : 0.0);
    endfunction

    // Integrator Z node. CZ sits at Z and the array behind its series lead
    // resistor, which carries the array's share of the Z current. The array
    // voltage c then moves as (C + CZ) c' = i_Z - Z / r_leak, with
    // Z = c + share i_Z and share = RZn C / (C + CZ), which is the section
    // below. The limits keep W inside the follower's swing.
    function automatic real z_node(input real c, input real i_z, input real share,
                                   input real r_leak);
        return (c + share * i_z) / (1.0 + share / r_leak);
    endfunction

    function automatic real series_share(input real r_series, input logic [4:0] trim);
        return r_series * capacitance(trim) / (capacitance(trim) + CZ);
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

    // One integrator, A2 or A3. Its array voltage c takes the Z current i_z
    // with the leak resistor across it, or the hold switch's while held, and
    // stays where W, of gain beta from Z, keeps inside the follower's swing.
    task automatic integrate(inout real c, output real z,
                             input real i_z, input real i_z_old, input real share,
                             input real tau_leak, input real tau_held, input real beta,
                             input real low, input real high);
        if (held) begin
            c = section(c, i_z, i_z_old, R_HELD, tau_held);
            z = z_node(c, i_z, share, R_HELD);
        end else begin
            c = limit(section(c, i_z, i_z_old, RZ, tau_leak),
                      (low - W_OFFSET) / beta, (high - W_OFFSET) / beta);
            z = z_node(c, i_z, share, RZ);
        end
    endtask

    task automatic fill(input integer which, input real u);
        integer n;
        for (n = 0; n < DEPTH; n++)
            line[which * DEPTH + n] = u;
    endtask

    task automatic set_code(input logic [4:0] trim);
        real total;
        total      = capacitance(trim) + CZ;
        share_1    = series_share(RZ1, trim);
        share_2    = series_share(RZ2, trim);
        tau_leak_1 = total * (RZ + share_1);
        tau_held_1 = total * (R_HELD + share_1);
        tau_leak_2 = total * (RZ + share_2);
        tau_held_2 = total * (R_HELD + share_2);
    endtask

    initial begin : start
        integer n;
        if (D_HP < 0.0)
            $fatal(1, "copquad_model: STEP %0.3f ns is longer than the summer delay %0.3f ns",
                   STEP, T_HP * 1.0e9);
        if (D_BP < 0.0 || D_LP < 0.0 || D_NOTCH < 0.0 || D_AP < 0.0)
            $fatal(1, "copquad_model: a negative position delay");
        if (D_HP > DEPTH - 2 || D_BP > DEPTH - 2 || D_LP > DEPTH - 2 || D_NOTCH > DEPTH - 2
            || D_AP > DEPTH - 2)
            $fatal(1, "copquad_model: a position delay exceeds %0d steps", DEPTH - 2);
        for (n = 0; n < 4 * DEPTH; n++)
            line[n] = 0.0;
        head = 0;
        vin_old = 0.0;
        hp = 0.0;    hp_old = 0.0;     hp_led = 0.0;
        c1 = 0.0;    z2 = 0.0;         i_z2_old = 0.0;  bp = 0.0;  bp_old = 0.0;  bp_led = 0.0;
        c2 = 0.0;    z3 = 0.0;         i_z3_old = 0.0;  lp = 0.0;
        notch = 0.0;
        supplied      = 1'b0;
        enabled       = 1'b0;
        biased        = 1'b0;
        held          = 1'b1;
        all_pass      = 1'b0;
        t_enable      = 0.0;
        code          = 5'd0;
        trim_seen     = 5'bx;
        supplied_seen = 1'b0;
        set_code(code);
        RDY_L         = 1'b0;
        LP = 0.0;  BP = 0.0;  HP = 0.0;  NOTCH = 0.0;
    end

    // ========================================================================
    // Time step
    // ========================================================================
    always begin : run
        real vin, low, high, hp_in, i_z2, bp_in, i_z3, lp_in, notch_in;
        real x1, x4, hp_lp_end, vin_bp_end;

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

        // An unknown AP_L, or VDDL lost, selects the notch mode.
        all_pass = supplied && AP_L === 1'b1;

        // An unknown trim bit reads as 0, the state that VDDL lost forces on
        // every bit. A new code takes effect at once and keeps each array's
        // voltage, so it must change only while held, as in the circuit.
        if (TRIM_L !== trim_seen || supplied !== supplied_seen) begin
            for (int bit_index = 0; bit_index < 5; bit_index++)
                code[bit_index] = supplied && TRIM_L[bit_index] === 1'b1;
            set_code(code);
            trim_seen = TRIM_L;
            supplied_seen = supplied;
        end

        vin  = VIN - VMID;
        low  = VSS + SWING_LOW - VMID;
        high = VDD - SWING_HIGH - VMID;

        if (biased) begin
            // Summing nodes, from the same step-old values as the summers.
            // X4 takes the pair of the selected mode and the dummy the other.
            x1 = X_SHARE_1 * (R_X1 * ((vin_old + lp) / R + bp / RQ) - X_OFFSET) + X_OFFSET;
            if (all_pass) begin
                x4 = X_SHARE_AP * (R_X4_AP * (vin_old / R7_PATH + bp_led / R8_PATH) - X_OFFSET)
                     + X_OFFSET;
                hp_lp_end  = D_SHARE_4 * R_X4 * (hp_led / R4_PATH + lp / R5_PATH);
                vin_bp_end = x4;
            end else begin
                x4 = X_SHARE_4 * (R_X4 * (hp_led / R4_PATH + lp / R5_PATH) - X_OFFSET) + X_OFFSET;
                hp_lp_end  = x4;
                vin_bp_end = D_SHARE_AP * R_X4_AP * (vin_old / R7_PATH + bp_led / R8_PATH);
            end

            // A1 summer, HP
            hp_in = -G_HP * (vin_old + lp + R / RQ * bp)
                    + G_HP * R * X_OFFSET / R_X1 + W_OFFSET + HP_FROM_4 * hp_lp_end;
            hp = limit(delayed(LINE_HP, hp_in, D_HP), low, high);
            hp_led = lead(hp, hp_old, TAU_C4);
            hp_old = hp;

            // A2 integrator, BP
            i_z2 = K * (ALPHA * hp + X_OFFSET) / (RI + RX);
            integrate(c1, z2, i_z2, i_z2_old, share_1, tau_leak_1, tau_held_1, BETA_BP, low, high);
            i_z2_old = i_z2;
            bp_in = BETA_BP * z2 + W_OFFSET + BP_FROM_1 * x1 + BP_FROM_8 * vin_bp_end;
            bp = limit(delayed(LINE_BP, bp_in, D_BP), low, high);
            bp_led = lead(bp, bp_old, TAU_C8);
            bp_old = bp;

            // A3 integrator, LP
            i_z3 = K * (ALPHA * bp + X_OFFSET) / (RI + RX);
            integrate(c2, z3, i_z3, i_z3_old, share_2, tau_leak_2, tau_held_2, BETA_LP, low, high);
            i_z3_old = i_z3;
            lp_in = BETA_LP * z3 + W_OFFSET + LP_FROM_1 * x1 + LP_FROM_5 * hp_lp_end;
            lp = limit(delayed(LINE_LP, lp_in, D_LP), low, high);

            // A4, notch of HP and LP or all-pass of VIN and BP
            if (all_pass) begin
                notch_in = -G_AP * R6 * (vin / R7_PATH + bp_led / R8_PATH)
                           + G_AP * R6 * X_OFFSET / R_X4_AP + W_OFFSET;
                notch = limit(delayed(LINE_NOTCH, notch_in, D_AP), low, high);
            end else begin
                notch_in = -G_NO * R6 * (hp_led / R4_PATH + lp / R5_PATH)
                           + G_NO * R6 * X_OFFSET / R_X4 + W_OFFSET;
                notch = limit(delayed(LINE_NOTCH, notch_in, D_NOTCH), low, high);
            end
        end else begin
            // Unbiased, the outputs float on the resistors back to VIN and
            // NOTCH, which drives no resistor, is taken at VMID. The arrays
            // keep their charge unless held.
            hp = vin;    hp_old = vin;    hp_led = vin;
            bp = vin;    bp_old = vin;    bp_led = vin;
            lp = vin;
            notch = 0.0;
            fill(LINE_HP, vin);
            fill(LINE_BP, vin);
            fill(LINE_LP, vin);
            fill(LINE_NOTCH, 0.0);
            if (held) begin
                c1 = 0.0;
                c2 = 0.0;
            end
            z2 = c1;
            z3 = c2;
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
