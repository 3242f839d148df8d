.. ----------------------------------------------------------------------------
.. model.rst    Real-number model of copquad and its bench
.. ----------------------------------------------------------------------------

=========================
Copquad real-number model
=========================

1. Design
=========

model/copquad_model.sv models copquad for the chip's simulations with real-valued ports, in Icarus Verilog 13 (``iverilog -g2012``) and Verilator 5 (``--binary --timing``) without change. It keeps the circuit's structure. Each of the four CFOAs is a loaded gain followed by the delay of its position, the two integrators hold their capacitor voltages as state, and every value of a parameter comes from a block testbench at the corner. All signals are taken about VMID.

The equations are those of the biquad with the CFOA loaded by its next stage. Each output W of gain beta into r2 || r5 is rescaled for its own resistive load, so that beta_HP uses r4, beta_BP uses rq || r8, beta_LP uses r2 || r5 and beta_NOTCH is unloaded. The mode gates keep r4, r5, r7 and r8 on their sources in both modes, so these loads do not change with AP_L. Each of the four carries the Ron of its gate in series (r4' = r4 + Ron_r and so on). The summing nodes X1 and X4 sit behind Rx and move with the signals summed there. A resistor out of use returns to a dummy of resistance R_DUMMY, which moves like X4 without its offset. Every output adds the share Rw/Rload of each node that a load resistor returns to, over 1 + Rw/Rload for all its loads.

::

    X1     = r_X1 (VIN/r + LP/r + BP/rq) Rx/(r_X1 + Rx)                         r_X1 = r || r || rq
    X4     = r_X4 (HP~/r4' + LP/r5') Rx/(r_X4 + Rx)                             r_X4 = r4' || r5', notch mode
    X4     = r_X4A (VIN/r7' + BP~/r8') Rx/(r_X4A + Rx)                          r_X4A = r7' || r8', all-pass mode
    D      = the pair out of use, r_X (sum) R_DUMMY/(r_X + R_DUMMY)              (offset terms left out here)
    HP~    = HP + C4 (r4^2/r4') dHP/dt,  BP~ = BP + C8 (r8^2/r8') dBP/dt          leads of C4 and C8
    HP'    = -g_HP (VIN + LP + (r/rq) BP) + g_HP r x_os / r_X1 + w_os + h_HP,4 X4|D
    g_HP   = k beta_HP (r3/r) r_X1/(r_X1 + Rx)
    i_Z    = k (alpha Y + x_os) / (R_I + Rx)
    (C(code) + Cz) dV/dt = i_Z - Z/Rz,  Z = V + RZn C(code)/(C(code) + Cz) (i_Z - Z/Rz)
    C(code) = C_CODE0 + sum of C_BITi set
    BP'    = beta_BP Z2 + w_os + h_BP,1 X1 + h_BP,8 D|X4
    LP'    = beta_LP Z3 + w_os + h_LP,1 X1 + h_LP,5 X4|D
    NOTCH' = -g_NO r6 (HP~/r4' + LP/r5') + g_NO r6 x_os / r_X4 + w_os           notch mode
    NOTCH' = -g_AP r6 (VIN/r7' + BP~/r8') + g_AP r6 x_os / r_X4A + w_os         all-pass mode
    g_NO   = k beta_open r_X4/(r_X4 + Rx),  g_AP = k beta_open r_X4A/(r_X4A + Rx)

V is the voltage on the trim array, which sits behind its lead resistor RZ1 or RZ2 (RZn), while Cz stays at Z. The array's share of the Z current crosses RZn, which holds while RZn C is short beside 1/fo (18 ns at tt for RZ1). The lead of C4 across r4, and of C8 across r8, is first-order, with the slope taken over the last step. It reaches only NOTCH and the small shares of X4 and D in the other outputs.

Each primed value reaches its output after the delay of its position (T_HP, T_BP, T_LP, and T_NOTCH or T_AP by mode), held in a delay line of STEP with linear interpolation. A pure delay is used because each position's gain stays flat near fo, and a first-order lag of the same phase narrows the BP band. Every output is limited to the levels at which the W follower saturates, and each array voltage to the matching range.

2. Ports
========

The ports are those of the copquad cell and are listed in the table below.

=========== =============== ====================================================================
Port        Type            Use
=========== =============== ====================================================================
VIN         real in         filter input
VMID        real in         mid-rail reference
LP          real out        low-pass, inverting, unity DC gain
BP          real out        band-pass
HP          real out        high-pass
NOTCH       real out        notch, or all-pass with AP_L high
EN_L        logic in        enable, 1.2 V domain (high enables the bias)
HOLD_L      logic in        high holds both integrating capacitors at VMID
AP_L        logic in        high selects the all-pass mode, 1.2 V domain
TRIM_L[4:0] logic [4:0] in  fo trim code, 1.2 V domain, the cell's TRIM_L4 to TRIM_L0
RDY_L       logic out       high once the bias is ready
VDD         real in         3.3 V supply
VDDL        real in         1.2 V supply
VSS         real in         ground
=========== =============== ====================================================================

AP_L high makes NOTCH the all-pass output W4 = -g_AP (r6/r7' VIN + r6/r8' BP). An unknown AP_L, or VDDL lost, selects the notch mode, as the mode level shifter does. LP, BP and HP see the same loads in both modes.

TRIM_L sets both integrating capacitances, so Q keeps its ratio while fo follows 1/C. A bit that is unknown reads as 0, and VDDL lost forces code 0, as the level shifters do. A new code takes effect at once and keeps each Z voltage, so, as in the circuit, the code must change only while HOLD_L holds the capacitors.

3. Wake-up and power-down
=========================

The bias counts as started T_BIAS after EN_L rises and RDY_L rises T_RDY after it, both from the model bench's bias testbench. EN_L low, VDD - VSS below VDD_MIN or VDDL below VDDL_MIN clears both at once. While the bias is off, HP, BP and LP follow VIN, because the resistors carry no current, and NOTCH, which drives no resistor and floats in the circuit, is set to VMID.

HOLD_L high or unknown, or VDDL lost, closes the wake switches, as the level shifter's safe state does. Each Z node then leaks through R_HOLD in parallel with Rz, and the array discharges through its lead resistor and the switch. The Z current crosses the switch, so with the bias on each integrator sits a few millivolts off VMID and starts from there on release, as the circuit does (13 mV on Z2 at tt with VIN 0.3 V above VMID). With the bias off both Z nodes are at VMID.

4. Parameters
=============

The parameters and their sources are given in the table below. The defaults are the tt values on the extracted CFOA from the model bench at commit 09303da, except T_BIAS and T_RDY, which are those of the model bench at tt in the CI run of commit a5b7346.

========== ================ ===============================================================
Parameter  Default          Source
========== ================ ===============================================================
ALPHA      0.98925          benches/model_cfoa.sp at 10 kHz, Y-X gain
K          1.6679           X-Z current gain
BETA       0.91987          Z-W gain into r2 || r5 and 1 pF
RX, RW     2143.9, 611.22   X and W output resistance (ohm)
CZ, RZ     0.211 pF, 60.8 M Z-node admittance at 1 MHz, with the 40 fF wire of copquad.spice
X_OFFSET   1.73 mV          X - Y at the operating point
W_OFFSET   4.42 mV          W - Z at the operating point
SWING_LOW  0.746 V          W saturation above VSS, from a DC sweep of Z
SWING_HIGH 0.750 V          W saturation below VDD
T_HP       11.02 ns         delay of the A1 summer, composed as in section 5
T_BP       6.51 ns          delay of the A2 integrator
T_LP       6.80 ns          delay of the A3 integrator
T_NOTCH    10.13 ns         delay of the A4 summer in the notch mode
T_AP       10.23 ns         delay of the A4 summer in the all-pass mode
R, RQ, RI  15.99, 12.98,    benches/model_passives.sp, rppd at the lengths of copquad.spice
           21.82 k          (ohm), R for r1, r2, r4 and r5
R3, R6     14.30, 12.12 k   A1's and A4's Z resistors
R7, R8     12.96, 5.269 k   all-pass weights of VIN and BP
RZ1, RZ2   1844, 551.9      lead resistors in series with C1 and C2 (ohm)
C4, C8     0.603, 0.489 pF  cap_cmim across r4 and r8
RON_R      133.8            mode gate of r4 and of r5, turned on at VMID (ohm)
RON_7      112.7            mode gate of r7 (ohm)
RON_8      56.3             mode gate of r8 (ohm)
R_DUMMY    2102             dummy of the X4 input resistance, mean of the two (ohm)
C_CODE0    7.0813 pF        trim_array at code 0, at its Z node, with the 10 fF wire of ZC1
C_BITi     0.1715, 0.3442,  step that segment i adds, from code 0 to code 2^i, for i = 0 to 4
           0.6896, 1.3824,
           2.7667 pF
R_HOLD     662.5            wake switch turned on at VMID (ohm)
T_BIAS     424.4 ns         benches/model_bias.sp, every bias line within 5 %
T_RDY      583.8 ns         EN_L to RDY_L
STEP       1 ns             fixed internal time step, shorter than T_HP
========== ================ ===============================================================

The CFOA testbench takes VMID from an ideal source. Its Y and Z are driven against ground, so a reference behind 50 ohm would move with the W load current and read as a Z-node resistance of 2.6 MOhm instead of about 60 MOhm.

The passives testbench holds six copies of trim_array with its wire loads, at codes 0, 1, 2, 4, 8 and 16, and takes the capacitance at ZA and ZB from the admittance at 1 MHz. An off segment's bottom plate and switch junction stay in series with it, so each step is measured and not computed from the drawn units. Every segment is a branch of its own from Z to VMID or to the substrate, so the capacitance at any code is the code-0 value plus the steps of the segments that are on. The model bench takes the C1 array's values and stops if C2's differ from them by more than 0.1 % of the code-0 value. At tt the array gave 7.071 pF at code 0, 10.010 pF at code 17 and 12.426 pF at code 31 (run build/model_tt_09303da).

Two copies of mode_gates, one in each mode, give the Ron of each gate size at VMID from the real part of its impedance at 1 MHz, with X4 held by a source. The gate into a dummy matches the gate into X4, so the dummy is the impedance through it less that Ron. The second resistor end of each pair floats, so that the dummy carries one current alone. The bench stops if the two dummies differ by more than 2 %.

5. Position delays
==================

The model bench composes each position's delay at fo from block figures at the corner. benches/model_cfoa.sp gives the Y-X delay tx and the X-Z delay tk with Y driven, the X-Z delay tk_s with X fed a current, the inductive part Lx of the X output impedance, the Y input capacitance, and the Z-W delay at W loads of 1 pF and 0.1 pF. The W delay tw(C) of each output is interpolated linearly to the whole capacitance on it (wire, rppd ends, the next Y input, C4 on HP, C8 on BP and the 1 pF on LP). C4 and C8 count whole, because their far ends see X4 or a dummy, both low-impedance nodes. benches/model_passives.sp gives the capacitance of each rppd end, and copquad.spice the wire loads. The terms are listed in the table below.

========= ========================================================================================
Position  Delay
========= ========================================================================================
A1, A4    tk_s + (Lx + C_X r_X Rx)/(r_X + Rx) + r_Z (Cz + C_end,Z) + tw(C_W), X1 or X4 behind r_X
A2, A3    tx + tk + tw(C_W) - R_I (C_end,RI + C_wire,X) + (Rx || R_I) C_wire,X
========= ========================================================================================

The summer's Z node has a pole on its resistor r_Z (r3 or r6), and its X node lags the resistor currents that drive it. In the all-pass mode X4 sits behind r7' || r8' and carries the far-end wires of r7 and r8, so T_AP differs from T_NOTCH. The integrator's X current leads its voltage through the capacitance on X, which the mirror copies into Z.

6. Verification
===============

The command bench ``model`` of signoff/copquad.toml (scripts/model_bench.py) takes every parameter at the corner, runs the model in Icarus for fo, Q, the LP DC gain and the wake-up, and runs biquad_ac and a wake transient of the circuit at the same corner, all at the default trim code 17. It then compares fo alone at codes 0 and 31, where the model's tones span 1/1.6 to 1.6 times the fo that 1/C predicts and the circuit runs biquad_ac at that code. In the all-pass mode the model runs tones from fo/1.6 to 1.6 fo and one tone at 10 kHz, and the AP magnitude at its own LP fo over its 10 kHz value is compared with ap_fo_db of the all-pass copy of the circuit's biquad_modes bench, which is taken over the 1 kHz value. A 1 kHz tone cost the model about 50 s in Icarus, and the circuit's |AP| at 10 kHz equals its 1 kHz value within 0.0001 dB at every corner (spec folders of a CI run of commit 5b74a21, stopped in its fault runs). The circuit's wake run takes the model's EN_L and HOLD_L edges and holds VMID with an ideal source, as the model takes it (design note on the model wake against a moving VMID). Each one's LP settling within 3 mV is timed from its own HOLD_L edge, and each one's RDY_L from its own EN_L edge. The rows on the model are listed in the table below. Row model_fo is the locked one.

=============== ===================== =========
Row             Figure                Limit
=============== ===================== =========
model_fo        fo_error_pct          3 %
model_fo_tight  fo_error_pct          1 %
model_fo_code0  fo_error_code0_pct    1 %
model_fo_code31 fo_error_code31_pct   1 %
model_q         q_error_pct           1 %
model_lp_dc     lp_dc_error_db        0.05 dB
model_wake      wake_error_pct        2 %
model_rdy       rdy_error_ns          40 ns
model_ap_fo     ap_fo_error_db        0.2 dB
=============== ===================== =========

The table below gives the results of ``signoff sim signoff/copquad.toml model --corner CORNER`` on the extracted CFOA at commit 09303da (runs build/model_CORNER_09303da). The errors are those of fo at codes 17, 0 and 31, of Q, of the LP DC gain and of the settling from the release, the disagreement in RDY_L and the difference in the AP magnitude at fo. The time is that of the whole bench on one core, of which the 1 kHz reference tone that the bench then used in the all-pass mode took about 50 s.

======= ====== ====== ======= ===== ======= ====== ======= ====== ========
Corner  fo     code 0 code 31 Q     DC      wake   RDY     AP fo  Time
        (%)    (%)    (%)     (%)   (dB)    (%)    (ns)    (dB)   (s)
======= ====== ====== ======= ===== ======= ====== ======= ====== ========
tt      0.031  0.228  0.009   0.037 0.0009  0.31   0.3     0.018  149
ss_cold 0.038  0.212  0.056   0.006 0.0012  0.15   0.3     0.014  158
ff_hot  0.062  0.229  0.011   0.082 0.0009  0.43   0.1     0.020  148
ss_bcs  0.014  0.239  0.046   0.172 0.0016  0.51   3.0     0.003  149
ff_wcs  0.059  0.202  0.014   0.026 0.0009  0.35   0.7     0.028  154
======= ====== ====== ======= ===== ======= ====== ======= ====== ========

The AP magnitude at fo over its 1 kHz value read 0.035, -0.270, 0.438, 0.394 and -0.312 dB in the model and 0.053, -0.256, 0.459, 0.391 and -0.285 dB in the circuit at tt, ss_cold, ff_hot, ss_bcs and ff_wcs.

The model of commit 58e58f6, run at commit 71ae56f on the circuit with the balanced notch summer, missed fo by 7.9 to 8.8 %, Q by 2.0 to 2.5 % and the wake by 12 to 34 % at the five corners, because it knew neither r3 nor the leads (runs build/model_CORNER_base). At commit 58e58f6 itself the same runs had met every row, with fo within 0.03 %, Q within 0.16 % and the wake within 0.98 % (runs build/runs/model_CORNER_58e58f6).

The same runs at commit 521cd37, before the trim array, gave fo within 0.02 to 0.05 %, Q within 0.03 to 0.17 %, the DC gain within 0.0010 dB and the wake within 0.66 to 1.03 % with a single cap_cmim of 10 pF (runs build/runs/model_CORNER_521cd37).

The planted fault tests/faults/model_no_cz.patch leaves CZ out of the model's integrating capacitance. ``signoff sim signoff/copquad.toml model --corner ss_cold`` on a patched copy of commit 09303da read fo_error_pct 1.92, fo_error_code0_pct 2.88 and fo_error_code31_pct 1.47, which fail model_fo_tight, model_fo_code0 and model_fo_code31 and pass model_fo. The planted fault tests/faults/ri2_short.patch gives R2 the summer resistor length and is caught by model_fo.

tests/test_model_sv.py runs the model in both simulators against the continuous-time form of its own equations at codes 17, 0 and 31 and in the all-pass mode, its DC gain and offset against their steady state, the held levels through R_HOLD, the sequencer's hold counts and the swing limits, and requires equal results from both. With unity gains, no loads or leads and r8 = r6 rq/(2 r1), NOTCH in the all-pass mode must stay flat within 0.2 dB from 0.2 to 5 MHz and turn by 180 degrees within 1 degree at fo, and with R_DUMMY equal to Rx, HP, BP and LP must be the same in both modes. tests/test_model_bench.py checks the bench's own measurements. ``make records`` writes the long records of doc/records.rst.
