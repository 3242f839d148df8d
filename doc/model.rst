Copquad real-number model
=========================

1. Design
---------

model/copquad_model.sv models copquad for the chip's simulations with real-valued ports, in Icarus Verilog 13 (``iverilog -g2012``) and Verilator 5 (``--binary --timing``) without change. It keeps the circuit's structure. Each of the four CFOAs is a loaded gain with a first-order lag, the two integrators hold their capacitor voltages as state, and every value of a parameter comes from a block testbench at the corner. All signals are taken about VMID.

The equations are those of the biquad with the CFOA loaded by its next stage. Each output W of gain beta into r2 || r5 is rescaled for its own load, so that beta_HP uses r4, beta_BP uses rq and beta_NOTCH is unloaded.

::

    HP'   = -g_HP (VIN + LP + (r/rq) BP) + g_HP r x_os / r_X1 + w_os       g_HP = k beta_HP r_X1 / (r_X1 + Rx)
    i_Z   = k (alpha Y + x_os) / (R_I + Rx)                                  r_X1 = r || r || rq
    (C + Cz) dZ/dt = i_Z - Z / Rz                                            BP' = beta_BP Z2 + w_os, LP' = beta Z3 + w_os
    NOTCH' = -g_NO (HP + LP) + g_NO r x_os / r_X4 + w_os                     g_NO = k beta_open r_X4 / (r_X4 + Rx)

Each primed value reaches its output through a lag of tk + tw (summers) or tx + tk + tw (integrators), the delays of the three CFOA paths at fo. Every output is limited to the levels at which the W follower saturates, and each integrator's state to the matching range.

2. Ports
--------

The ports are those of the copquad cell and are listed in the table below.

====== ========= ====================================================================
Port   Type      Use
====== ========= ====================================================================
VIN    real in   filter input
VMID   real in   mid-rail reference
LP     real out  low-pass, inverting, unity DC gain
BP     real out  band-pass
HP     real out  high-pass
NOTCH  real out  notch
EN_L   logic in  enable, 1.2 V domain (high enables the bias)
HOLD_L logic in  high holds both integrating capacitors at VMID
RDY_L  logic out high once the bias is ready
VDD    real in   3.3 V supply
VDDL   real in   1.2 V supply
VSS    real in   ground
====== ========= ====================================================================

3. Wake-up and power-down
-------------------------

The bias counts as started T_BIAS after EN_L rises and RDY_L rises T_RDY after it, both from the model bench's bias testbench. EN_L low, VDD - VSS below VDD_MIN or VDDL below VDDL_MIN clears both at once. While the bias is off, HP, BP and LP follow VIN, because the resistors carry no current, and NOTCH, which drives no resistor and floats in the circuit, is set to VMID. HOLD_L high or unknown, or VDDL lost, holds both capacitor states at zero, as the wake switches and the level shifter's safe state do.

4. Parameters
-------------

The parameters and their sources are given in the table below. The defaults are the tt values on the extracted CFOA.

========== ================ ===============================================================
Parameter  Default          Source
========== ================ ===============================================================
ALPHA      0.98908          benches/model_cfoa.sp at 10 kHz, Y-X gain
K          1.6679           X-Z current gain
BETA       0.91988          Z-W gain into r2 || r5 and 1 pF
RX, RW     2139.5, 607.48   X and W output resistance (ohm)
CZ, RZ     0.207 pF, 2.64 M Z-node admittance at 1 MHz, with the 40 fF wire of copquad.spice
TX, TK, TW 1.29, 4.37, 2.00 path delays from the phase at 1 MHz (ns)
X_OFFSET   1.74 mV          X - Y at the operating point
W_OFFSET   4.42 mV          W - Z at the operating point
SWING_LOW  0.745 V          W saturation above VSS, from a DC sweep of Z
SWING_HIGH 0.750 V          W saturation below VDD
R, RQ, RI  15.99, 13.28,    benches/model_passives.sp, rppd at the three lengths of
           23.85 k          copquad.spice (ohm)
C          10.0009 pF       cap_cmim at the size of C1
T_BIAS     374 ns           benches/model_bias.sp, every bias line within 5 %
T_RDY      640 ns           EN_L to RDY_L
STEP       1 ns             fixed internal time step, shorter than tk + tw
========== ================ ===============================================================

5. Verification
---------------

The command bench ``model`` of signoff/copquad.toml (scripts/model_bench.py) takes every parameter at the corner, runs the model in Icarus for fo, Q and the wake time, and runs biquad_ac and a wake transient of the circuit at the same corner. Row model_fo holds the model's fo within 3 % of the transistors'. The table below gives the results of ``signoff sim signoff/copquad.toml model --corner CORNER`` on the extracted CFOA, at commit af35c8f for tt, ss_cold and ff_hot (run by ``make records``) and at commit 0a0768d for ss_bcs and ff_wcs. The testbench at 0a0768d did not yet take the outputs at rest off its tones, which moved the model's fo by 0.03 % at most. The time is that of the whole bench on one core.

======= ============ =========== ============== ========
Corner  fo error (%) Q error (%) wake error (%) Time (s)
======= ============ =========== ============== ========
tt      0.44         0.38        1.43           34
ss_cold 0.36         0.13        1.33           46
ff_hot  0.52         0.50        1.57           32
ss_bcs  0.49         0.47        1.68           33
ff_wcs  0.37         0.15        1.19           39
======= ============ =========== ============== ========

The planted fault tests/faults/ri2_short.patch gives R2 the summer resistor length. It raises the circuit's fo by about 20 % (1.142 MHz at tt) while the model keeps both integrators at copquad_ri_len, and model_fo read 16.6 to 16.8 % at every corner (``signoff run signoff/copquad.toml --only faults``).

tests/test_model_sv.py runs the model in both simulators against the continuous-time form of its own equations, the sequencer's hold counts and the swing limits, and requires equal results from both. ``make records`` writes the long records of doc/records.rst.
