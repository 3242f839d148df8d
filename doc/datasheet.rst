.. ----------------------------------------------------------------------------
.. datasheet.rst    Copquad universal biquad datasheet
.. ----------------------------------------------------------------------------

=================================================
Copquad, 1 MHz four-CFOA universal biquad, SG13G2
=================================================

1. Description
==============

Copquad is a continuous-time universal biquad built from four current-feedback
op-amps (CFOAs) on IHP SG13G2. It is the anti-aliasing filter in front of the
ADC of a duty-cycled sensor readout. The LP output is a unity-gain low-pass at
about 0.96 MHz with a Q of 0.82, and BP, HP and notch outputs are brought out
from the same circuit. Every signal is referred to the mid-rail input VMID.
The filter runs from one 3.0 to 3.6 V supply over -40 to 85 C, draws
2.7 mW at 3.3 V and 0.1 uA when powered down, and settles within 3 us of
enable (CI run of commit 536f51d, section 4).

The cell contains the four CFOAs, a constant-gm beta-multiplier bias with its
start-up circuit and ready flag, a replica servo that nulls the follower
offset, wake-up switches that hold both integrating capacitors at VMID while
the filter is powered down, level shifters from the 1.2 V logic, and a
detector that forces the safe state when the 1.2 V rail is lost. A wake
sequencer in SystemVerilog (rtl/copquad_seq.sv), placed in the chip's logic,
drives the enable and hold pins from a 25 MHz clock. A real-number model
(model/copquad_model.sv) serves the chip's simulations.

2. Block diagram
================

The block diagram is shown below. A1 is an inverting summer, A2 and A3 are
integrators with every passive part grounded, and A4 sums HP and LP into the
notch.

::

                 r1           +-------------- r2 (LP) -----------------+
   VIN ----------/\/\--+      |  +----------- rq (BP) ------------+    |
                       |      |  |                                |    |
                     X1|<-----+--+                                |    |
          VMID --- Y1 [A1 summer] Z1--r3--VMID                    |    |
                           W1 = HP ---> Y2 [A2 integrator] W2 = BP +--> Y3 [A3 integrator] W3 = LP
                                        X2--R1--VMID               X3--R2--VMID
                                        Z2--C1--VMID               Z3--C2--VMID
                                        +--wake switch-- VMID      +--wake switch-- VMID
          HP --r4--+
          LP --r5--+--> X4 [A4 notch summer] Y4 = VMID, Z4--r6--VMID, W4 = NOTCH

   bias_gen (constant-gm, start-up, EN, RDY) --> follower_trim (replica servo) --> A1..A4
   vddl_detector --> level shifters (EN_L, HOLD_L) --> bias EN, wake switches

Each CFOA has a class-AB Y-X source follower, low-voltage cascode mirrors
that copy the follower's drain currents into Z with a ratio of 5/3, and an
identical Z-W follower. Every follower NMOS sits in a source-tied isolated
p-well and every follower PMOS in its own n-well, so the followers have no
body effect. The bias is a constant-gm beta multiplier on rppd, so the
follower transconductance tracks the rppd filter resistors. The schematic of
the CFOA is shown below.

.. image:: plots/cfoa_schematic.png
   :width: 100%

One CFOA is drawn (83.5 x 106.3 um) and used, extracted, in all four
positions. Its layout is shown below, with the P mirror and cascode rows at
the top, the follower rows in the middle and the N rows at the bottom.

.. image:: plots/cfoa_layout.png
   :width: 60%

3. Pins
=======

The pins of the copquad cell are listed below, in the order of its
subcircuit.

.. list-table::
   :header-rows: 1
   :widths: 12 12 76

   * - Pin
     - Type
     - Function
   * - VIN
     - analog in
     - filter input, referred to VMID, 0.6 Vpp for the THD figure
   * - VMID
     - analog in
     - mid-rail reference, VDD/2, supplied through 50 ohm by the chip
   * - LP
     - analog out
     - low-pass output, inverting, unity gain at DC, drives 1 pF
   * - BP
     - analog out
     - band-pass output
   * - HP
     - analog out
     - high-pass output, the summer A1
   * - NOTCH
     - analog out
     - notch output, A4
   * - EN_L
     - 1.2 V in
     - bias enable, high turns the filter on
   * - HOLD_L
     - 1.2 V in
     - high holds both integrating capacitors at VMID
   * - RDY_L
     - 1.2 V out
     - high once every bias line is settled
   * - VDD
     - supply
     - 3.0 to 3.6 V analog supply
   * - VDDL
     - supply
     - 1.2 V logic supply of the pins EN_L, HOLD_L and RDY_L
   * - VSS
     - ground
     - ground and substrate

4. Electrical characteristics
=============================

The table below gives each figure's minimum, typical and maximum over the
corners tt, ss_cold and ff_hot of the specification and the two corners ss_bcs
and ff_wcs that pair the transistors with the opposite passives, at the
temperatures that each row names. It is generated from the sign-off run named
in its first line. In the biquad the CFOA is the drawn one, extracted in all
four positions with its well junctions added, and the other cells are
schematic netlists with estimated wire loads. Mismatch rows are fixed-seed
samples at tt.

.. include:: datasheet_table.rst

In the same run the LP fo stays 2.3 % inside its window at ss_cold and 85 C and 2.4 % at
ff_hot and -40 C, against a fo mismatch spread of about 0.9 % sigma. The
untrimmed LP offset has a sigma of 12.3 mV against the stretch limit of 5 mV.
Its budget by device is in the note on the LP offset budget. The noise is from
.noise, since ngspice has no periodic noise analysis, and the wake switches
and the sequencer are idle while the filter runs.

5. Typical curves
=================

The curves below come from the CI run of commit 536f51d. Each plot shows the
typical corner and
the worst one for its figure, and is drawn by scripts/datasheet_plots.py
(``make datasheet_plots``).

The response of all four outputs is shown below at tt and at the two corners
where LP fo is lowest (ss_cold, 3.0 V, 85 C, 0.768 MHz) and highest (ff_hot,
3.6 V, -40 C, 1.220 MHz). The notch sits 2 dB above unity in its passband,
because the 5/3 mirror that restores the summer gain of A1 also acts in A4.

.. image:: plots/datasheet_response.png
   :width: 100%

The wake-up from enable, with VIN held 0.3 V above VMID during power-down, is
shown below at tt (2.14 us to within 1 %) and at ff_wcs, the slowest corner at
the default hold count (2.56 us).

.. image:: plots/datasheet_wake.png
   :width: 80%

The LP spectrum at 100 kHz and 0.6 Vpp is shown below at ff_wcs, the worst
corner for THD (-89.6 dBc).

.. image:: plots/datasheet_thd.png
   :width: 80%

The LP output noise density is shown below at tt, 27 C and 85 C (206 and
228 uVrms from 1 kHz to 2 MHz).

.. image:: plots/datasheet_noise.png
   :width: 80%

The rejection of VDD at LP is shown below at tt and at ss_bcs, the worst
corner (48.3 and 38.3 dB at 1 kHz, 31.4 and 28.9 dB at 1 MHz). VMID comes
from the bench and does not follow VDD.

.. image:: plots/datasheet_psrr.png
   :width: 80%

6. Power modes and wake-up
==========================

The filter has the power modes listed below. Their figures, and those of
the wake-up below, come from the CI run of commit 536f51d unless another run
is named.

.. list-table::
   :header-rows: 1
   :widths: 20 16 16 48

   * - Mode
     - EN_L
     - HOLD_L
     - State
   * - Off
     - low
     - high
     - bias off, capacitors held at VMID, 0.094 uA at ff_hot, 3.6 V and 85 C
   * - Biasing
     - high
     - high
     - bias starting, capacitors held, RDY_L rises once every bias line is
       within 5 %
   * - Running
     - high
     - low
     - filter active, 2.69 mW at tt and 3.3 V
   * - VDDL lost
     - any
     - any
     - forced off and held within 0.2 to 0.4 us (vddl_loss runs of the note on
       VDDL loss), 0.074 uA at worst 10 us later

Without VDDL, or with VDDL rising after VDD, both level shifters start in
their safe state (bias off, capacitors held). The sequencer runs the wake-up
as follows.

1. en rises. After two synchroniser clocks the sequencer raises bias_en, which
   drives EN_L, while hold stays high.
2. bias_gen starts within 0.7 us and raises RDY 98 ns or more after its last
   line is settled. At the crossing ff, 3.0 V and 85 C, outside CI, the
   margin is 63 ns, with VBPC the last line (startup runs of the note on the
   bias start-up).
3. After two synchroniser clocks on RDY_L the sequencer holds the capacitors
   for hold_cycles clocks of 40 ns (a pin setting of 0 means 8), then drops
   hold.
4. One clock later ready rises. LP is within 1 % of its final value 1.8 to
   2.6 us after en with the default count of 8, and 2.8 us at worst with 15.

The sequencer waits in its idle state until a previous ready flag has fallen,
so a slow-falling RDY_L cannot start a hold count early. Dropping en in any
state returns it to idle with the bias off and the capacitors held.

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - Setting
     - Hold time
     - Wake time to LP within 1 %, ss_cold
   * - hold_cycles = 1
     - 40 ns
     - 2.2 us
   * - hold_cycles = 0 (8)
     - 320 ns
     - 2.5 us
   * - hold_cycles = 15
     - 600 ns
     - 2.77 us

7. Using the model
==================

model/copquad_model.sv is a real-number model of the cell for the chip's
simulations. Its ports are those of the copquad cell, with VIN, VMID, LP, BP,
HP, NOTCH, VDD, VDDL and VSS as real and EN_L, HOLD_L and RDY_L as logic. It
runs in Icarus Verilog 13 (``iverilog -g2012``) and Verilator 5
(``--binary --timing``) without change, on a fixed internal step of 1 ns.
Each CFOA is a loaded gain followed by the delay of its position, the two
integrators hold their capacitor voltages as state, and the outputs are
limited where the W follower saturates. The bias starts T_BIAS after EN_L
rises and RDY_L rises T_RDY after it. HOLD_L high, or VDDL lost, holds both
capacitors at VMID through the wake switch's resistance.
doc/model.rst gives the equations and every parameter with its source.

The defaults are the tt values on the extracted CFOA. For another corner the
model bench writes the parameters that it derived into
``model_parameters.svh`` in its run folder, as a list of named parameter
overrides. An instance in a chip simulation looks as follows.

::

    copquad_model #(
        .ALPHA (0.98925), .K (1.6679), .BETA (0.91987),
        .RX (2143.9), .RW (611.23), .T_BIAS (374.0), .T_RDY (640.0)
    ) filter (
        .VIN (vin), .VMID (vmid), .LP (lp), .BP (bp), .HP (hp), .NOTCH (notch),
        .EN_L (bias_en), .HOLD_L (hold), .RDY_L (bias_rdy),
        .VDD (3.3), .VDDL (1.2), .VSS (0.0)
    );

The sequencer drives EN_L from bias_en and HOLD_L from hold, and reads RDY_L
as bias_rdy. The command bench ``model`` compares the model with the
transistors at every corner. Its fo agreed within 0.02 to 0.05 %, Q within
0.03 to 0.17 %, the LP DC gain within 0.001 dB, the settling from the hold
release within 0.66 to 1.03 % and RDY_L within 1 ns (doc/model.rst, runs of
the model bench at commit 521cd37). The model has no weak
nonlinearity, so its THD below the swing limits is only a numerical floor.
``make records`` uses it for the LP response from 1 kHz to 50 MHz, a long
spectrum and the wake-up over hold counts 0 to 15 (doc/records.rst).

8. Verification summary
=======================

Every figure above comes from ``signoff run`` on signoff/copquad.toml (kind
models) and signoff/cfoa.toml (kind analog), which CI runs whole on every
landing. The rows are listed in section 4. The drawn CFOA passes DRC with the
kit's deck and LVS against its schematic, and the project's own script checks
the LU.b tap distance and the wide-metal spacing on it. The following checks
stand beside the rows.

.. list-table::
   :header-rows: 1
   :widths: 28 72

   * - Check
     - Result
   * - Planted faults
     - four, each caught: r4 taken from BP instead of HP (row notch_depth), the LP
       integrator's resistor drawn at the summer resistor's length (row
       model_fo), MN7's source and drain exchanged in the layout so that its
       isolated p-well is strapped to VDD (LVS), and the sequencer's hold
       count loaded one short (row logic_bench)
   * - Crossings
     - every block bench met every row at the eight crossings of the supply,
       temperature and passive ranges (doc/crossings.rst, ``make crossings``)
   * - Mismatch
     - 10 fixed-seed samples for Q and THD and 30 for the offset at tt
   * - Stability
     - biquad loop 50.2 degrees and 20.6 dB at worst, both follower_trim loops
       83.1 degrees and 23.8 dB at worst
   * - Start-up
     - bias within 5 % in 0.39 to 0.70 us after enable and after a supply
       ramp, at every corner and at both passive crossings
   * - Design review
     - every finding with its repair and covering run in
       doc/design_review.rst

The items below are not met or not built, and stand in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Item
     - State
   * - lp_offset (stretch)
     - 12.3 mV sigma over 30 samples at tt against 5 mV. Three recorded
       attempts reached 10.1 mV at best and cost the biquad loop 4.5 degrees
       of phase margin. With both mirrors of every CFOA free of mismatch the
       budget would still hold 8.2 mV.

9. Changes from the original design
===================================

The CFOA and the biquad come from "Design of a CMOS Compatible CFOA and its
Application in Analog Filtering" (Peña-Pérez, Tlelo-Cuautle, Díaz-Méndez and
Sánchez-López, CERMA 2006): the CFOA of its Figure 2 with the figures of its
Table 1, and the four-CFOA voltage-mode biquad of its Figure 3 with the
figures of its Table 4. That design ran from ±2.5 V in a 0.35 um process at
fo = 1 kHz. The table below lists every change that copquad makes and the
reason for it.

.. list-table::
   :header-rows: 1
   :widths: 16 26 30 28

   * - Item
     - Original
     - Copquad
     - Reason
   * - Supply
     - ±2.5 V
     - one 3.0 to 3.6 V supply, signals referred to VMID
     - the chip's analog supply
   * - Process and devices
     - 0.35 um, W 60 um (P) and 35 um (N), L 1.2 um for every device
     - SG13G2 sg13_hv, each device sized for headroom at 3.0 V, ss and -40 C
     - process, and the 0.35 V swing about VMID at the slow cold corner
   * - Follower bulks
     - substrate and common n-well
     - every follower NMOS in a source-tied isolated p-well, every follower
       PMOS in its own n-well
     - body effect would cost about 9 % of follower gain and the sink
       headroom at ss_cold
   * - Z mirrors
     - stacked cascode mirrors, ratio 1
     - low-voltage cascode mirrors with a ratio of 5/3 in all four CFOAs
     - one gate-source drop of headroom, and the ratio restores the summer
       gain that Rx takes, so the notch zero stays at fo
   * - Bias
     - 20 uA reference current
     - constant-gm beta multiplier on rppd with start-up, power-down and a
       ready flag
     - the follower Rx tracks the rppd resistors, and the filter is
       duty-cycled
   * - Follower offset
     - untrimmed
     - replica servo (follower_trim) on the shifter bias lines
     - the N/P follower offset reached LP about six times over, +196 mV at
       -40 C at tt
   * - Passives
     - R1 1.5 Mohm, R2 2.64 Mohm, r1 to r7 100 kohm, C1 = C2 = 80 pF
     - rppd near 16 kohm (r1 to r6), R1 = R2 near 24 kohm, rq near 13 kohm,
       cap_cmim 10 pF
     - 1 MHz with kit parts of sensible area
   * - Q setting
     - ratio of R1 and R2
     - rq at the summer input against r3, with equal integrators
     - one resistor ratio, both integrators alike
   * - fo
     - 1 kHz
     - 0.956 MHz at tt
     - anti-aliasing band, centred in the 0.75 to 1.25 MHz window over the
       corners
   * - All-pass
     - switch and r7
     - not fitted
     - LP, BP, HP and notch serve the ADC
   * - Wake-up
     - none
     - capacitors held at VMID, level shifters, VDDL-loss detector, sequencer
     - settled within 3 us of enable in a duty-cycled readout
   * - Measured figures
     - Table 1: open-loop gain 122 dB, unity-gain bandwidth 34.6 MHz, X and
       W impedance 1.65 kohm; Table 4: LP gain 0.978, Q 0.823 at 1 kHz
     - Rx near 2.1 kohm and Rw near 0.6 kohm at tt (cfoa bench, note on the
       fo margin); LP gain within 0.03 dB, Q 0.80 to 0.84 at 1 MHz (CI run of
       commit 536f51d)
     - the follower runs at 15 uA for noise and power
