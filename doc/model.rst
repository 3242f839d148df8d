.. ----------------------------------------------------------------------------
.. model.rst    Real-number model of copquad and its bench
.. ----------------------------------------------------------------------------

=========================
Copquad real-number model
=========================

1. Design
=========

model/copquad_model.sv models copquad for the chip's simulations with real-valued ports, in Icarus Verilog 13 (``iverilog -g2012``) and Verilator 5 (``--binary --timing``) without change. It keeps the circuit's structure. Each of the four CFOAs is a loaded gain followed by the delay of its position, the two integrators hold their capacitor voltages as state, and every value of a parameter comes from a block testbench at the corner. All signals are taken about VMID.

The equations are those of the biquad with the CFOA loaded by its next stage. Each output W of gain beta into r2 || r5 is rescaled for its own resistive load, so that beta_HP uses r4, beta_BP uses rq and beta_NOTCH is unloaded. The summing nodes X1 and X4 sit behind Rx and move with the signals summed there, and each load resistor returns to one of them, so every output adds the share Rw/(Rload + Rw) of its X node.

::

    X1    = r_X1 (VIN/r + LP/r + BP/rq) Rx/(r_X1 + Rx)                       r_X1 = r || r || rq
    X4    = (HP + LP)/2 Rx/(r/2 + Rx)                                        (offset terms left out here)
    HP'   = -g_HP (VIN + LP + (r/rq) BP) + g_HP r x_os / r_X1 + w_os + h_HP X4   g_HP = k beta_HP r_X1 / (r_X1 + Rx)
    i_Z   = k (alpha Y + x_os) / (R_I + Rx)                                  h_out = Rw / (Rload + Rw)
    (C(code) + Cz) dZ/dt = i_Z - Z / Rz                                      C(code) = C_CODE0 + sum of C_BITi set
    BP'   = beta_BP Z2 + w_os + h_BP X1
    LP'   = beta Z3 + w_os + h_LP (X1 + X4)/2
    NOTCH' = -g_NO (HP + LP) + g_NO r x_os / (r/2) + w_os                    g_NO = k beta_open (r/2) / (r/2 + Rx)

Each primed value reaches its output after the delay of its position (T_HP, T_BP, T_LP, T_NOTCH), held in a delay line of STEP with linear interpolation. A pure delay is used because each position's gain stays flat near fo, and a first-order lag of the same phase narrows the BP band. Every output is limited to the levels at which the W follower saturates, and each integrator's state to the matching range.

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
NOTCH       real out        notch
EN_L        logic in        enable, 1.2 V domain (high enables the bias)
HOLD_L      logic in        high holds both integrating capacitors at VMID
TRIM_L[4:0] logic [4:0] in  fo trim code, 1.2 V domain, the cell's TRIM_L4 to TRIM_L0
RDY_L       logic out       high once the bias is ready
VDD         real in         3.3 V supply
VDDL        real in         1.2 V supply
VSS         real in         ground
=========== =============== ====================================================================

TRIM_L sets both integrating capacitances, so Q keeps its ratio while fo follows 1/C. A bit that is unknown reads as 0, and VDDL lost forces code 0, as the level shifters do. A new code takes effect at once and keeps each Z voltage, so, as in the circuit, the code must change only while HOLD_L holds the capacitors.

3. Wake-up and power-down
=========================

The bias counts as started T_BIAS after EN_L rises and RDY_L rises T_RDY after it, both from the model bench's bias testbench. EN_L low, VDD - VSS below VDD_MIN or VDDL below VDDL_MIN clears both at once. While the bias is off, HP, BP and LP follow VIN, because the resistors carry no current, and NOTCH, which drives no resistor and floats in the circuit, is set to VMID.

HOLD_L high or unknown, or VDDL lost, closes the wake switches, as the level shifter's safe state does. Each Z node then leaks through R_HOLD in parallel with Rz. The Z current crosses the switch, so with the bias on each integrator sits a few millivolts off VMID and starts from there on release, as the circuit does (13 mV on Z2 at tt with VIN 0.3 V above VMID). With the bias off both Z nodes are at VMID.

4. Parameters
=============

The parameters and their sources are given in the table below. The defaults are the tt values on the extracted CFOA from the model bench at commit 58e58f6.

========== ================ ===============================================================
Parameter  Default          Source
========== ================ ===============================================================
ALPHA      0.98925          benches/model_cfoa.sp at 10 kHz, Y-X gain
K          1.6679           X-Z current gain
BETA       0.91987          Z-W gain into r2 || r5 and 1 pF
RX, RW     2143.9, 611.23   X and W output resistance (ohm)
CZ, RZ     0.211 pF, 61.2 M Z-node admittance at 1 MHz, with the 40 fF wire of copquad.spice
X_OFFSET   1.74 mV          X - Y at the operating point
W_OFFSET   4.42 mV          W - Z at the operating point
SWING_LOW  0.746 V          W saturation above VSS, from a DC sweep of Z
SWING_HIGH 0.750 V          W saturation below VDD
T_HP       11.01 ns         delay of the A1 summer, composed as in section 5
T_BP       5.94 ns          delay of the A2 integrator
T_LP       6.51 ns          delay of the A3 integrator
T_NOTCH    10.89 ns         delay of the A4 summer
R, RQ, RI  15.99, 13.28,    benches/model_passives.sp, rppd at the three lengths of
           23.85 k          copquad.spice (ohm)
C_CODE0    7.0665 pF        trim_array at code 0, at its Z node
C_BITi     0.1726, 0.3452,  step that segment i adds, from code 0 to code 2^i, for i = 0 to 4
           0.6904, 1.3830,
           2.7666 pF
R_HOLD     662.5            wake switch turned on at VMID (ohm)
T_BIAS     374 ns           benches/model_bias.sp, every bias line within 5 %
T_RDY      640 ns           EN_L to RDY_L
STEP       1 ns             fixed internal time step, shorter than T_HP
========== ================ ===============================================================

The CFOA testbench takes VMID from an ideal source. Its Y and Z are driven against ground, so a reference behind 50 ohm would move with the W load current and read as a Z-node resistance of 2.6 MOhm instead of about 60 MOhm.

The passives testbench holds six copies of trim_array with its wire loads, at codes 0, 1, 2, 4, 8 and 16, and takes the capacitance at ZA and ZB from the admittance at 1 MHz. An off segment's bottom plate and switch junction stay in series with it, so each step is measured and not computed from the drawn units. Every segment is a branch of its own from Z to VMID or to the substrate, so the capacitance at any code is the code-0 value plus the steps of the segments that are on. The model bench takes the C1 array's values and stops if C2's differ from them by more than 0.1 % of the code-0 value. At tt the array gave 7.066 pF at code 0, 10.006 pF at code 17 and 12.424 pF at code 31 (run build/runs/model_tt_58e58f6).

5. Position delays
==================

The model bench composes each position's delay at fo from block figures at the corner. benches/model_cfoa.sp gives the Y-X delay tx and the X-Z delay tk with Y driven, the X-Z delay tk_s with X fed a current, the inductive part Lx of the X output impedance, the Y input capacitance, and the Z-W delay at W loads of 1 pF and 0.1 pF. The W delay tw(C) of each output is interpolated linearly to the whole capacitance on it (wire, rppd ends, the next Y input and the 1 pF on LP). benches/model_passives.sp gives the capacitance of each rppd end, and copquad.spice the wire loads. The terms are listed in the table below.

========= ========================================================================================
Position  Delay
========= ========================================================================================
A1, A4    tk_s + (Lx + C_X r_X Rx)/(r_X + Rx) + r (Cz + C_end,r) + tw(C_W), X1 or X4 behind r_X
A2, A3    tx + tk + tw(C_W) - R_I (C_end,RI + C_wire,X) + (Rx || R_I) C_wire,X
========= ========================================================================================

The summer's Z node has a pole on r3 or r6, and its X node lags the resistor currents that drive it. The integrator's X current leads its voltage through the capacitance on X, which the mirror copies into Z.

6. Verification
===============

The command bench ``model`` of signoff/copquad.toml (scripts/model_bench.py) takes every parameter at the corner, runs the model in Icarus for fo, Q, the LP DC gain and the wake-up, and runs biquad_ac and a wake transient of the circuit at the same corner, all at the default trim code 17. It then compares fo alone at codes 0 and 31, where the model's tones span 1/1.6 to 1.6 times the fo that 1/C predicts and the circuit runs biquad_ac at that code. The circuit's wake run takes the model's EN_L and HOLD_L edges. Each one's LP settling within 3 mV is timed from its own HOLD_L edge, and each one's RDY_L from its own EN_L edge. The rows on the model are listed in the table below. Row model_fo is the locked one.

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
=============== ===================== =========

The table below gives the results of ``signoff sim signoff/copquad.toml model --corner CORNER`` on the extracted CFOA at commit 58e58f6 (runs build/runs/model_CORNER_58e58f6). The errors are those of fo at codes 17, 0 and 31, of Q, of the LP DC gain and of the settling from the release, and the disagreement in RDY_L. The time is that of the whole bench on one core.

======= ====== ====== ======= ===== ======= ====== ======= ========
Corner  fo     code 0 code 31 Q     DC      wake   RDY     Time
        (%)    (%)    (%)     (%)   (dB)    (%)    (ns)    (s)
======= ====== ====== ======= ===== ======= ====== ======= ========
tt      0.020  0.126  0.061   0.078 0.0006  0.81   0.3     66
ss_cold 0.011  0.120  0.077   0.068 0.0009  0.60   0.7     67
ff_hot  0.006  0.135  0.046   0.068 0.0006  0.98   0.7     53
ss_bcs  0.028  0.142  0.085   0.157 0.0010  0.71   0.9     58
ff_wcs  0.0001 0.135  0.073   0.094 0.0007  0.79   0.4     66
======= ====== ====== ======= ===== ======= ====== ======= ========

The same runs at commit 521cd37, before the trim array, gave fo within 0.02 to 0.05 %, Q within 0.03 to 0.17 %, the DC gain within 0.0010 dB and the wake within 0.66 to 1.03 % with a single cap_cmim of 10 pF (runs build/runs/model_CORNER_521cd37).

The planted fault tests/faults/model_no_cz.patch leaves CZ out of the model's integrating capacitance. ``signoff sim signoff/copquad.toml model --corner ss_cold`` on a patched copy of commit 58e58f6 read fo_error_pct 1.89, fo_error_code0_pct 2.82 and fo_error_code31_pct 1.46, which fail model_fo_tight, model_fo_code0 and model_fo_code31 and pass model_fo. The planted fault tests/faults/ri2_short.patch gives R2 the summer resistor length and is caught by model_fo.

tests/test_model_sv.py runs the model in both simulators against the continuous-time form of its own equations at codes 17, 0 and 31, its DC gain and offset against their steady state, the held levels through R_HOLD, the sequencer's hold counts and the swing limits, and requires equal results from both. tests/test_model_bench.py checks the bench's own measurements. ``make records`` writes the long records of doc/records.rst.
