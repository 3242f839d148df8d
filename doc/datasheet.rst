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
2.6 mW at 3.3 V and 0.12 uA when powered down, and with the default hold
count settles within 3 us of enable at every corner (CI run of commit
a5b7346, sections 4 and 6). A 5-bit trim of both
integrating capacitors sets fo to 1.000 MHz within 0.6 % at 27 C and within
0.971 to 1.040 MHz from -40 to 85 C at every corner (section 7). The NOTCH
output carries a notch at fo or, with AP_L high, an all-pass response
(section 6.2).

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
notch. C1 and C2 are the two binary arrays of the fo trim (section 7).

::

                 r1           +-------------- r2 (LP) -----------------+
   VIN ----------/\/\--+      |  +----------- rq (BP) ------------+    |
                       |      |  |                                |    |
                     X1|<-----+--+                                |    |
          VMID --- Y1 [A1 summer] Z1--r3--VMID                    |    |
                           W1 = HP ---> Y2 [A2 integrator] W2 = BP +--> Y3 [A3 integrator] W3 = LP
                                        X2--R1--VMID               X3--R2--VMID
                                        Z2--RZ1--C1--VMID          Z3--RZ2--C2--VMID
                                        +--wake switch-- VMID      +--wake switch-- VMID
          HP --r4||C4--+   mode_gates: AP_L low, r4 and r5 to X4
          LP --r5------+   AP_L high, r7 and r8 to X4, the others to a dummy
          VIN --r7-----+
          BP --r8||C8--+--> X4 [A4 summer] Y4 = VMID, Z4--r6--VMID, W4 = NOTCH or all-pass

   bias_gen (constant-gm, start-up, EN, RDY) --> follower_trim (replica servo) --> A1..A4
   vddl_detector --> level shifters (EN_L, HOLD_L, AP_L) --> bias EN, wake switches, mode_gates
                 --> level shifters (TRIM_L4..TRIM_L0) --> C1 and C2, one trim_array

Each CFOA has a class-AB Y-X source follower, low-voltage cascode mirrors
that copy the follower's drain currents into Z with a ratio of 5/3, and an
identical Z-W follower. Every follower NMOS sits in a source-tied isolated
p-well and every follower PMOS in its own n-well, so the followers have no
body effect. The bias is a constant-gm beta multiplier on rppd, so the
follower transconductance tracks the rppd filter resistors. The schematic of
the CFOA is shown below.

.. image:: plots/cfoa_schematic.png
   :width: 100%

One CFOA is drawn (83.5 x 106.3 um) and used in all four positions. Its
layout is shown below, with the P mirror and cascode rows at the top, the
follower rows in the middle and the N rows at the bottom.

.. image:: plots/cfoa_layout.png
   :width: 60%

The CFOA is the only cell drawn. bias_gen, follower_trim, level_shifter,
wake_switch, vddl_detector and trim_array are schematic netlists, each with
the estimated wire and well loads of spice/wireloads.txt. The biquad's
resistors and capacitors are kit devices in the netlist of copquad, with
estimated wire loads between the cells. Wherever this datasheet calls the
CFOA extracted, its view is Magic's extraction with capacitance only and no
resistance. The parallel fingers of each device are merged into one by
scripts/fingers.py, and the junctions of the isolated p-wells and follower
n-wells, which Magic does not extract, are added as capacitors by
scripts/isolwells.py. Their leakage is carried by the powerdown testbench.

The area is estimated in the table below from the drawn CFOA and the device
sizes in the netlists. Capacitors count their plate area and resistors their
body area. The transistors of the other cells count their gate area times
4.9, which is the ratio of the drawn CFOA's area to its own gate area
(1812.5 um²) and so covers diffusions, wells and guard rings as the CFOA
draws them. The routing between the cells and the spacing around the
passives are not counted, so the drawn block will be larger.

.. list-table::
   :header-rows: 1
   :widths: 34 46 20

   * - Part
     - Basis
     - Area (um²)
   * - Four CFOAs
     - drawn, 8871.8 um² each
     - 35,490
   * - C1 and C2
     - cap_cmim, two 68.1 um squares and 62 units of 10.75 um square
     - 16,440
   * - follower_trim line capacitors
     - cap_cmim, two 57.7 um squares
     - 6,660
   * - bias_gen ready timer
     - cap_cmim, one 24.6 um square
     - 610
   * - Resistors
     - rppd bodies, r1 to r6, rq, R1, R2 and two in bias_gen
     - 2,740
   * - Transistors of the other cells
     - 3,280 um² of gate area times 4.9
     - 16,070
   * - Total
     - before routing and spacing
     - about 78,000 (0.078 mm²)

3. Pins
=======

The pins of the copquad cell are listed below, in the order of its
subcircuit.

.. list-table::
   :header-rows: 1
   :widths: 18 12 70

   * - Pin
     - Type
     - Function
   * - VIN
     - analog in
     - filter input, referred to VMID
   * - VMID
     - analog in
     - mid-rail reference at VDD/2, supplied by the chip
   * - LP
     - analog out
     - low-pass output, inverting, unity gain at DC, drives 1 pF
   * - BP
     - analog out
     - band-pass output, to be buffered (section 4.4)
   * - HP
     - analog out
     - high-pass output, the summer A1, to be buffered (section 4.4)
   * - NOTCH
     - analog out
     - notch output, A4, or the all-pass output with AP_L high, to be
       buffered (section 4.4)
   * - EN_L
     - 1.2 V in
     - bias enable, high turns the filter on
   * - HOLD_L
     - 1.2 V in
     - high holds both integrating capacitors at VMID
   * - AP_L
     - 1.2 V in
     - high selects the all-pass mode at NOTCH (section 6.2), from the VDDL
       domain. A loss of VDDL forces the notch mode.
   * - TRIM_L4..TRIM_L0
     - 1.2 V in
     - fo trim code, TRIM_L4 the MSB, code 17 by default (section 7). It is
       static and may change only while HOLD_L holds the capacitors, and it
       must be driven from the VDDL domain.
   * - RDY_L
     - 1.2 V out
     - high once every bias line is settled
   * - VDD
     - supply
     - 3.0 to 3.6 V analog supply
   * - VDDL
     - supply
     - 1.2 V logic supply of the 1.2 V pins
   * - VSS
     - ground
     - ground and substrate

4. Electrical characteristics
=============================

4.1 Recommended operating conditions
------------------------------------

The filter is specified under the operating conditions listed below. The
testbenches of the biquad drive VMID and VIN and load LP as given here.

.. list-table::
   :header-rows: 1
   :widths: 24 12 12 12 8 32

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
     - Condition
   * - VDD
     - 3.0
     - 3.3
     - 3.6
     - V
     -
   * - VDDL
     - 1.08
     - 1.2
     - 1.32
     - V
     -
   * - Temperature
     - -40
     - 27
     - 85
     - C
     -
   * - VMID
     -
     - VDD/2
     -
     - V
     - through at most 50 ohm, with 100 pF on the pin
   * - VIN
     - VMID - 0.3
     -
     - VMID + 0.3
     - V
     - 0.6 Vpp for the THD figure, from 50 ohm
   * - LP load
     -
     -
     - 1
     - pF
     - capacitive
   * - BP, HP and NOTCH load
     -
     - none
     -
     -
     - buffered outside the cell (section 4.4)
   * - TRIM_L4..TRIM_L0
     - 0
     - 17
     - 31
     - code
     - static, from the VDDL domain, changed only while the capacitors are
       held (section 7)
   * - Sequencer clock
     -
     - 25
     -
     - MHz
     - period 40 ns

4.2 Corners
-----------

The corners of the sign-off are listed below. tt, ss_cold and ff_hot are the
specification's, and ss_bcs and ff_wcs are the project's, which pair the
transistors with the opposite passives. The passive corner applies to the
rppd resistors, the cap_cmim capacitors and the HBT models together, with
wcs at their high values of R and C and bcs at their low values. A row runs
at its corner's temperature unless it names others, and lp_fo and bp_q run
at -40, 27 and 85 C at every corner.

.. list-table::
   :header-rows: 1
   :widths: 16 14 22 14 14 20

   * - Corner
     - Process
     - rppd, cmim, hbt
     - VDD
     - VDDL
     - Temperature
   * - tt
     - tt
     - typical
     - 3.3 V
     - 1.2 V
     - 27 C
   * - ss_cold
     - ss
     - wcs
     - 3.0 V
     - 1.08 V
     - -40 C
   * - ff_hot
     - ff
     - bcs
     - 3.6 V
     - 1.32 V
     - 85 C
   * - ss_bcs
     - ss
     - bcs
     - 3.0 V
     - 1.08 V
     - 85 C
   * - ff_wcs
     - ff
     - wcs
     - 3.6 V
     - 1.32 V
     - -40 C

4.3 Characteristics
-------------------

The table below gives each characteristic's minimum, typical and maximum over
the corners of section 4.2, at the temperatures and settings that each row
names, from the sign-off run named in its first line. The CFOA is the drawn
one, extracted as section 2 describes, in all four positions, and the other
cells are schematic netlists. Mismatch rows are fixed-seed samples at tt.
The rows that check the design rather than state a figure of the part are
listed in section 9.

.. include:: datasheet_table.rst

In the same run LP fo at the default code 17 stays 2.1 % inside its window
at ss_cold and 85 C (0.766 MHz) and 2.0 % at ff_hot and -40 C (1.225 MHz).
The run's own mismatch samples give a fo sigma of 1.2 % over the 10
samples of biquad_ac at tt. The CI run of commit 9b7b70c, before the notch
summer was balanced, gave 1.2 % from its own draw. With about 1.2 % the slow,
hot end sits under 2 sigma inside its limit, so a few untrimmed parts in a
hundred fail lp_fo at ss_cold and 85 C. The fo trim of
section 7 removes this spread, because the code is searched on each part.

The power row holds the specification's condition, tt at 3.3 V and 27 C. The
row power_every_corner holds the power at every corner and its own supply
against the same 4 mW. It reads 1.91 mW at ss_cold and 3.80 mW at ff_hot,
3.6 V and 85 C, which leaves 5 % at that corner.

The LP offset has a systematic part of 0.50 to 3.29 mV over the corners,
largest at ff_wcs and -40 C, against the project's aim of 3 mV. It was 9.8 to
13.9 mV before the replica servo of follower_trim copied the CFOA's operating
point (cascoded replica current sources that copy the N half's current, and
OTA loads at the unit devices' density). What is left comes mostly from A1's
Z-W offset, which reaches LP through r3 and would need a change of the drawn
CFOA. The random part has a sigma of 11.3 mV over the 30 samples at tt
against the stretch limit of 5 mV, and the largest of those samples is
23.5 mV. The notes on the systematic LP offset and on the LP offset budget
give the causes by device. The noise
is from .noise, since ngspice has no periodic noise analysis, and the wake
switches and the sequencer are idle while the filter runs.

4.4 Input and outputs
---------------------

The input resistance at DC is r1, about 16.1 kohm at tt (rppd at
260 ohm/sq, 123.5 um long and 2 um wide), and it follows rppd over the
corners. At DC the loop holds the current into X1 at zero, because the
integrators hold HP, and with it Z1, at VMID. Rx1 (about 2.1 kohm at tt,
from the cfoa bench in the note on the fo margin) therefore carries no input
current and does not add to r1.

LP was simulated with a 1 pF load, and BP, HP and NOTCH only with the loads
inside the cell, which are listed below. An external load on BP or HP enters
the biquad loop and moves fo and Q, and one on NOTCH lowers the gain of A4,
so each of these outputs must be buffered before it leaves the cell.

.. list-table::
   :header-rows: 1
   :widths: 16 60 24

   * - Output
     - Loads inside the cell
     - Load in the testbenches
   * - LP (W3)
     - r2 to X1, r5 to X4, 60 fF of wire
     - 1 pF
   * - BP (W2)
     - Y3 of the LP integrator, rq to X1, 50 fF of wire
     - none
   * - HP (W1)
     - Y2 of the BP integrator, r4 to X4, 50 fF of wire
     - none
   * - NOTCH (W4)
     - none beyond A4's own output
     - none

The output swing is not given here. The model bench measures the levels at
which the W follower saturates at each corner (its figures swing_low_v and
swing_high_v, from a DC sweep of Z in benches/model_cfoa.sp), and no run
named in this datasheet records them. The THD figure holds at 0.6 Vpp.

5. Typical curves
=================

The curves below come from the CI run of commit a5b7346 and are drawn by
scripts/datasheet_plots.py (``make datasheet_plots``). The response, wake-up
and supply-rejection plots show the typical corner beside the worst one for
their figure. The THD plot shows the worst corner alone, and the noise plot
tt alone, at 27 C and 85 C, which is the corner of the noise row.

The response of all four outputs is shown below at tt and at the two corners
where LP fo is lowest (ss_cold, 3.0 V, 85 C, 0.766 MHz) and highest (ff_hot,
3.6 V, -40 C, 1.225 MHz), all at the default code 17, in the notch mode. The
notch sits at fo with both passbands at unity (section 6.2).

.. image:: plots/datasheet_response.png
   :width: 100%

The wake-up from enable, with VIN held 0.3 V above VMID during power-down, is
shown below at tt (2.11 us to within 1 %) and at ss_cold and 85 C after 40 us
powered down, the slowest case at the default hold count (2.87 us).

.. image:: plots/datasheet_wake.png
   :width: 80%

The LP spectrum at 100 kHz and 0.6 Vpp is shown below at ff_wcs, the worst
corner for THD (-88.8 dBc).

.. image:: plots/datasheet_thd.png
   :width: 80%

The LP output noise density is shown below at tt, 27 C and 85 C (200 and
222 uVrms from 1 kHz to 2 MHz).

.. image:: plots/datasheet_noise.png
   :width: 80%

The rejection of VDD at LP is shown below at every corner. It is 58.1 dB at
worst at 1 kHz (ss_cold), 29.4 to 34.0 dB at 1 MHz, which misses the
project's aim of 35 dB, and about 20 dB at 25 MHz. The largest paths at the
higher frequencies are inside the drawn CFOA (the note on supply rejection).
VMID comes from the bench and does not follow VDD.

.. image:: plots/datasheet_psrr.png
   :width: 80%

6. Power modes and wake-up
==========================

The filter has the power modes listed below. Their figures, and those of
the wake-up below, come from the CI run of commit a5b7346 unless another run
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
     - bias off, capacitors held at VMID, 0.123 uA at ff_hot, 3.6 V and 85 C
   * - Biasing
     - high
     - high
     - bias starting, capacitors held, RDY_L rises once every bias line is
       within 5 %
   * - Running
     - high
     - low
     - filter active, 2.63 mW at tt and 3.3 V
   * - VDDL lost
     - any
     - any
     - forced off and held within 0.2 to 0.4 us (vddl_loss runs of the note on
       VDDL loss), 0.098 uA at worst 10 us later, the trim forced to
       code 0 and NOTCH to the notch mode

Without VDDL, or with VDDL rising after VDD, the level shifters start in
their safe state (bias off, capacitors held). The sequencer runs the wake-up
as follows.

1. en rises. After two synchroniser clocks the sequencer raises bias_en, which
   drives EN_L, while hold stays high.
2. bias_gen starts within 0.69 us and raises RDY 89 ns or more after its
   last line is settled at the corners' own supplies. The least margin,
   83 ns at ff, 3.0 V and 85 C, where VBPC settles last after a supply ramp,
   is the row bias_rdy_order_ff_hot_low_supply.
3. After two synchroniser clocks on RDY_L the sequencer holds the capacitors
   for hold_cycles clocks of 40 ns (a pin setting of 0 means 8), then drops
   hold.
4. One clock later ready rises. With the default count of 8, LP is within
   1 % of its final value 2.08 to 2.52 us after en at the five corners, and
   2.87 us after en at ss_cold and 85 C, woken 40 us after the supply ramp
   with en just after a clock edge, which is the slowest case.

The sequencer waits in its idle state until a previous ready flag has fallen,
so a slow-falling RDY_L cannot start a hold count early. Dropping en in any
state returns it to idle with the bias off and the capacitors held. The wake
time at the ends of the hold count is given below, from the CI run and from
the crossings of section 9.

.. list-table::
   :header-rows: 1
   :widths: 24 16 60

   * - Setting
     - Hold time
     - Wake time to LP within 1 %
   * - hold_cycles = 1
     - 40 ns
     - 2.24 us at ss_cold (row wake_hold_counts)
   * - hold_cycles = 0 (8)
     - 320 ns
     - 2.08 to 2.52 us over the five corners (row wake_settle), 2.87 us at
       ss_cold and 85 C after 40 us powered down (row wake_slow_hot)
   * - hold_cycles = 15
     - 600 ns
     - 2.80 us at ss_cold (row wake_hold_counts), 3.11 us at ss_cold and
       85 C (crossings)

The 3 us wake time holds with the default count at every corner and
crossing. At ss_cold and 85 C a count of 15 takes 3.11 us, and a wake-up
with en high while VDD ramps takes 3.10 us counted from VDD, because the
bias start-up fires only once START has charged through its weak pull-up
after VDD is up (crossings of section 9). Both stand in signoff/pending.

6.1 Sequencer
-------------

The wake sequencer copquad_seq (rtl/copquad_seq.sv) runs in the chip's 1.2 V
logic from the 25 MHz clock. Its ports are listed below.

.. list-table::
   :header-rows: 1
   :widths: 16 10 8 66

   * - Port
     - Direction
     - Width
     - Function
   * - clk
     - in
     - 1
     - 25 MHz clock
   * - rst_n
     - in
     - 1
     - asynchronous reset, active low: idle, bias_en low, hold high, ready low
   * - en
     - in
     - 1
     - wake request, asynchronous, through a two-flop synchroniser
   * - bias_rdy
     - in
     - 1
     - RDY_L of copquad, asynchronous, through a two-flop synchroniser
   * - hold_cycles
     - in
     - 4
     - hold time in clocks, 0 selects 8; read when the hold count starts,
       so it must be static during a wake-up
   * - bias_en
     - out
     - 1
     - drives EN_L
   * - hold
     - out
     - 1
     - drives HOLD_L, high while the capacitors are held
   * - ready
     - out
     - 1
     - high from one clock after the release until en or bias_rdy falls

Every output is registered. The timing of the sequence is given below in
clock periods, counted from the input edge. An asynchronous input takes two
to three periods, depending on where its edge falls in the period.

.. list-table::
   :header-rows: 1
   :widths: 36 28 16 20

   * - From
     - To
     - Periods
     - Time at 25 MHz
   * - en rises, bias_rdy low
     - bias_en rises
     - 2 to 3
     - 80 to 120 ns
   * - bias_rdy rises
     - hold count starts
     - 2 to 3
     - 80 to 120 ns
   * - hold count starts
     - hold falls
     - hold_cycles (8 for 0)
     - 40 to 600 ns
   * - hold falls
     - ready rises
     - 1
     - 40 ns
   * - en falls, or bias_rdy falls after the hold count started
     - bias_en low, hold high, ready low
     - 2 to 3
     - 80 to 120 ns

6.2 Notch and all-pass modes
----------------------------

AP_L selects what A4 sums at NOTCH. The resistors of the other mode stay on
their sources and are steered into a dummy of the X4 input resistance, so LP,
BP, HP and VIN see the same loads in both modes. The modes are listed below.

.. list-table::
   :header-rows: 1
   :widths: 14 16 70

   * - AP_L
     - Mode
     - NOTCH
   * - low
     - notch
     - -(r6/r4) HP - (r6/r5) LP, a notch at fo with unity passbands
   * - high
     - all-pass
     - -(r6/r7) VIN - (r6/r8) BP = -(s^2 - s wo/Q + wo^2)/D VIN, unity
       magnitude and a phase that turns by 360 degrees, 180 at fo

AP_L may change while the filter runs. The gate driver ramps AP over about
50 ns and APB about three times slower, so that each changeover joins its
resistor to its new node before it leaves the old one. In the CI run named
in section 4.3, with AP_L changed eight times at phases of a 100 kHz,
0.6 Vpp input 45 degrees apart, NOTCH settled within 3 mV of the new mode's
output 359 ns after AP_L changed at worst, and LP stayed within
2.03 mV of a copy that did not change mode. LP fo and BP Q moved by 0.08 % and 0.29 % at most between the modes,
so a trim code searched in one mode holds in the other.

The notch sits at 0.985 to 1.018 times fo and is 35.6 dB deep at worst over the
corners and -40 to 85 C. The notch passbands are within -0.25 to 0.07 dB at 1 kHz and
-0.41 to 0.49 dB at 5 fo, and HP within -0.12 to 0.40 dB at 5 fo, where both are flat. In the
all-pass mode the magnitude stays within 0.58 dB of its 1 kHz value up to
5 fo, which misses the 0.5 dB aim at the corners where the CFOAs' delay is
largest or smallest against 1/fo (the note on the all-pass magnitude). The
all-pass magnitude and phase are shown below at tt and at the corners of the
lowest and highest ripple, at the default code 17.

.. image:: plots/datasheet_allpass.png
   :width: 80%

7. fo trim
==========

Both integrating capacitors are binary-weighted arrays of cap_cmim units on
one 5-bit code, so Q keeps its ratio while fo follows 1/C. Each array is a
fixed part of 6.97 pF and five segments of 1, 2, 4, 8 and 16 units of
0.175 pF. A segment's bottom plate is switched to VMID by an sg13_hv NMOS
whose gate swings to VDD, and the switch is scaled with the segment, so that
every segment has the same Ron C. For the MSB it is 0.32 to 0.82 ns over the
corners, worst at ss_bcs, 3.0 V and 85 C (row trim_switch_tau, ``signoff
sim`` of trim_step at every corner at commit 0b5b4e7). A small
NMOS on the complementary bit shorts an off segment, so that its bottom plate
holds the DC level of Z. The off plates and junctions still load Z. The
capacitance at each integrator is therefore about

::

    C(code) = 6.97 pF + code x 0.175 pF + Cpar(code),   fo ~ 1/C(code)

where Cpar is the wiring and the off segments' plates and junctions, under
0.1 pF. Code 17
gives 10 pF, the capacitance of the untrimmed design, and is the default of
the benches. The code comes from TRIM_L4..TRIM_L0 through five level
shifters, which the VDDL-loss detector forces to code 0.

The code must be static while the filter runs. It may change only while
HOLD_L holds the capacitors at VMID (or with EN_L low), so that a segment
never joins the array with charge on it. TRIM_L must be driven from the VDDL
domain, because an input held high from another supply while VDDL is absent
keeps its shifter drawing about 45 uA.

7.1 Trim at test
----------------

The code is searched once per part at 27 C, as the trim_search bench does on
the transistors, and stored in the chip's 1.2 V logic.

1. Set a code, with HOLD_L high or EN_L low, then wake the filter with the
   sequencer.
2. Apply a sine of 1.000 MHz about VMID at VIN and read the phase of LP
   against VIN. LP lags its DC phase by exactly 90 degrees at fo, so a lag
   of less than 90 degrees means fo lies above 1.000 MHz and the code must
   rise.
3. Start from code 0 and try each bit from TRIM_L4 down to TRIM_L0. Keep a
   bit when the lag stays at 90 degrees or less. This ends on the last code
   whose fo is at or above 1.000 MHz.
4. Measure the next code as well and keep whichever of the two lies nearer
   to 90 degrees, because the approximation alone can end a whole step away.

Seven wake-ups and measurements suffice. fo falls by 1.3 to 2.3 % a code
(section 7.3), so the nearer code lies within 1.2 % of 1.000 MHz at 27 C.

7.2 Trimmed fo
--------------

The trim_search bench runs the search above on the transistors at every
corner of section 4.2, then holds the searched code at -40 and 85 C and runs
.noise at 85 C. Its results in the CI run of commit a5b7346 are listed
below, with the untrimmed fo at the default code 17 and 27 C from biquad_ac
in the same run.

.. list-table::
   :header-rows: 1
   :widths: 12 14 8 14 22 16 14

   * - Corner
     - fo at code 17, 27 C (MHz)
     - Code
     - fo at 27 C (MHz)
     - fo from -40 to 85 C (MHz)
     - BP Q from -40 to 85 C
     - Noise at 85 C (uVrms)
   * - tt
     - 0.956
     - 14
     - 1.006
     - 0.979 to 1.040
     - 0.808 to 0.831
     - 226.7
   * - ss_cold
     - 0.786
     - 4
     - 1.000
     - 0.974 to 1.034
     - 0.820 to 0.843
     - 239.2
   * - ff_hot
     - 1.183
     - 28
     - 1.004
     - 0.977 to 1.039
     - 0.798 to 0.820
     - 213.6
   * - ss_bcs
     - 1.163
     - 27
     - 1.000
     - 0.975 to 1.032
     - 0.807 to 0.827
     - 219.1
   * - ff_wcs
     - 0.801
     - 5
     - 0.999
     - 0.971 to 1.035
     - 0.808 to 0.834
     - 233.2

The limits are 0.985 to 1.015 MHz at 27 C, 0.95 to 1.05 MHz over
temperature, a code from 2 to 29, Q from 0.70 to 0.95 and 250 uVrms. Over
temperature the CFOAs and rppd move fo by about +3.4 % at -40 C and -2.6 %
at 85 C from its value at 27 C. The noise rises as the code falls, because
the slow passives need the smallest capacitance at the largest resistance,
so ss_cold at 85 C comes within 4.3 % of its limit.

Before the notch summer was balanced, the trim was also run over ten
fixed-seed mismatch samples at ss_cold, the
corner with the least noise margin, outside CI (``signoff sim`` of
trim_search with 10 samples at commit 9b7b70c). Nine samples searched codes
3 to 5 and gave 0.992 to 1.010 MHz at 27 C, 0.969 to 1.038 MHz over
temperature and 242.1 to 248.1 uVrms at 85 C, which is within 0.8 % of the
noise limit. In the tenth the operating point at -40 C did not converge, so
that sample has no figure.

7.3 Code ladder
---------------

fo at every code at 27 C is shown below at tt and at the two passive
extremes (``make trim_sweep`` at commit e99a317, outside CI, with every step
in the fo trim code ladder record). fo falls monotonically with the code at
each corner, by 2.2 to 2.3 % a code at code 1 and 1.3 % at code 31. The
range at 27 C spans 0.776 to 1.332 MHz at tt, 0.638 to 1.097 MHz at ss_cold
and 0.961 to 1.647 MHz at ff_hot. The step across the major carry, from
code 15 to 16, is 1.75 to 1.76 % at every corner (row trim_step).

.. image:: plots/trim_sweep.png
   :width: 80%

8. Using the model
==================

model/copquad_model.sv is a real-number model of the cell for the chip's
simulations. Its ports are those of the copquad cell, with VIN, VMID, LP, BP,
HP, NOTCH, VDD, VDDL and VSS as real, EN_L, HOLD_L, AP_L and RDY_L as logic,
and TRIM_L4 to TRIM_L0 as the logic bus TRIM_L[4:0], which sets both
integrating capacitances from the trim arrays' values at the corner. AP_L high
makes NOTCH the all-pass output, and an unknown AP_L or VDDL lost selects the
notch mode, as in the cell. It
runs in Icarus Verilog 13 (``iverilog -g2012``) and Verilator 5
(``--binary --timing``) without change, on a fixed internal step of 1 ns.
Each CFOA is a loaded gain followed by the delay of its position, the two
integrators hold their capacitor voltages as state, and the outputs are
limited where the W follower saturates. The bias starts T_BIAS after EN_L
rises and RDY_L rises T_RDY after it. HOLD_L high, or VDDL lost, holds both
capacitors at VMID through the wake switch's resistance.
The model description gives the equations and every parameter with its source.

The defaults are the tt values on the extracted CFOA. For another corner the
model bench writes the parameters that it derived into
``model_parameters.svh`` in its run folder, as a list of named parameter
overrides. An instance in a chip simulation looks as follows.

::

    copquad_model #(
        .ALPHA (0.98925), .K (1.6679), .BETA (0.91987),
        .RX (2143.9), .RW (611.23), .T_BIAS (424.4), .T_RDY (583.8)
    ) filter (
        .VIN (vin), .VMID (vmid), .LP (lp), .BP (bp), .HP (hp), .NOTCH (notch),
        .EN_L (bias_en), .HOLD_L (hold), .AP_L (all_pass), .TRIM_L (trim_code),
        .RDY_L (bias_rdy),
        .VDD (3.3), .VDDL (1.2), .VSS (0.0)
    );

The sequencer drives EN_L from bias_en and HOLD_L from hold, and reads RDY_L
as bias_rdy. The command bench ``model`` compares the model with the
transistors at every corner. In the CI run of commit a5b7346 its fo agreed
within 0.084 % at the default code 17, 0.27 % at code 0 and 0.035 % at code
31, Q within 0.16 %, the LP DC gain within 0.0009 dB, the settling from the
hold release within 0.42 %, RDY_L within 0.9 ns and the all-pass magnitude
at fo within 0.043 dB of the transistors' (model description). The model has no weak
nonlinearity, so its THD below the swing limits is only a numerical floor.
``make records`` uses it for the LP response from 1 kHz to 50 MHz, a long
spectrum and the wake-up over hold counts 0 to 15 (model records).

9. Verification summary
=======================

CI runs ``make test`` on every landing. It builds everything from source,
runs the tests of the measurement scripts, the isolated-NMOS match and
``make rules``, and then runs ``signoff run`` whole on signoff/cfoa.toml (kind
analog) and signoff/copquad.toml (kind models), which are the sign-off. In
the CI run of commit a5b7346 signoff/cfoa.toml ended SIGNOFF PASS and
signoff/copquad.toml SIGNOFF OPEN: every check passed, the planted faults
were caught, and the rows that failed are on the pending list. The checks that the sign-off made in that run are listed below.

.. list-table::
   :header-rows: 1
   :widths: 24 36 40

   * - Check
     - Scope
     - Result
   * - Rows of signoff/copquad.toml
     - every row at its corners, temperatures and samples, with the CFOA
       extracted wherever the circuit runs, at the default trim code 17 unless
       the row searches or names a code
     - every row met except the four on the pending list: the stretch row
       lp_offset, lp_offset_systematic, ap_flatness and psrr_lp_1m
   * - DRC of the drawn CFOA
     - the kit's KLayout deck, without its density and antenna rules
     - no violation
   * - LVS of the drawn CFOA
     - Magic's extraction against the schematic
     - match
   * - Row x_gain_spread of signoff/cfoa.toml
     - the drawn CFOA alone, extracted
     - 0.013 at ss_cold, against at most 0.02
   * - Planted faults
     - each patch applied to a copy
     - seven, each caught: r4 taken from BP instead of HP (row notch_depth),
       r8's changeover NMOS on the wrong phase of the mode driver (row
       notch_depth_balanced),
       the LP integrator's resistor drawn at the summer resistor's length (row
       model_fo), the two upper trim bits exchanged at the array (row
       trim_step), the Z-node capacitance left out of the model (row
       model_fo_tight), MN7's source and drain exchanged in the layout so that
       its isolated p-well is strapped to VDD (LVS), and the sequencer's hold
       count loaded one short (row logic_bench)
   * - Mismatch
     - fixed seeds at tt
     - 10 samples for Q and THD, 30 for the offset

The rows that check the design rather than state a figure of the part are
kept out of section 4.3. They are listed below with their worst figure in
the same run.

.. list-table::
   :header-rows: 1
   :widths: 30 34 14 22

   * - Row
     - Checks
     - Limit
     - Worst figure
   * - main_typical
     - LP fo at tt, the main function on transistors
     - 0.90 to 1.10 MHz
     - 0.956 MHz
   * - loop_stability, loop_gain_margin
     - the biquad loop, broken at the summer output
     - 45 deg, 10 dB
     - 57.6 deg, 18.0 dB
   * - trim_phase_margin, trim_gain_margin
     - the two follower_trim loops, each broken at its replica gate
     - 45 deg, 10 dB
     - 78.2 deg, 25.2 dB
   * - bias_startup
     - every bias line within 5 % after enable and after a supply ramp
     - 1 us
     - 0.69 us
   * - bias_startup_ss_bcs_cold, bias_startup_ff_wcs_hot
     - the same at the other supply and temperature end of ss_bcs and ff_wcs
     - 1 us
     - 0.39 us, 0.58 us
   * - bias_rdy_order
     - RDY after every bias line that the CFOAs use
     - 0 ns
     - 89 ns
   * - bias_rdy_order_ss_bcs_cold, bias_rdy_order_ff_wcs_hot,
       bias_rdy_order_ff_hot_low_supply
     - the same at the other end of ss_bcs and ff_wcs, and at ff_hot and
       3.0 V
     - 0 ns
     - 128 ns, 180 ns, 83 ns
   * - cfoa_alpha, cfoa_beta, cfoa_k
     - the CFOA's gains with real loads
     - 0.98, 0.85, 1.58 to 1.75
     - 0.988, 0.914, 1.667 to 1.669
   * - cfoa_gain_spread
     - dX/dY over VMID +- 0.35 V
     - 0.02
     - 0.015
   * - cfoa_sink_headroom, cfoa_source_headroom
     - follower shifter headroom at Y = VMID - 0.35 V and VMID + 0.35 V
     - 200 mV
     - 360 mV, 388 mV
   * - powerdown_held, powerdown_held_novddl, vddl_loss_held
     - bias off and capacitors held when powered down, without VDDL and
       after VDDL is lost
     - met
     - met
   * - wake_sequence, wake_vdd_after_en_sequence
     - the order of RDY, the release and ready, with VDD up before and after
       en
     - met
     - met
   * - rppd_thermal_noise
     - rppd bodies make thermal noise in .noise
     - 20 uVrms
     - 53.1 uVrms
   * - trim_code_range, trim_step
     - the searched code inside the range, and the fo step from code 15 to 16
     - 2 to 29, 0.5 to 3 %
     - 4 to 28, 1.72 to 1.73 %
   * - trim_switch_tau
     - Ron C of the MSB switch
     - 1 ns
     - 0.82 ns at ss_bcs
   * - model_fo, model_fo_tight, model_fo_code0, model_fo_code31
     - the model's fo against the transistors' at codes 17, 0 and 31
     - 3 %, 1 %, 1 %, 1 %
     - 0.084 %, 0.084 %, 0.27 %, 0.035 %
   * - model_q, model_lp_dc, model_wake, model_rdy
     - the model's Q, LP DC gain, settling from the hold release and RDY_L
       time against the transistors'
     - 1 %, 0.05 dB, 2 %, 40 ns
     - 0.16 %, 0.0009 dB, 0.42 %, 0.9 ns
   * - notch_ratio, notch_depth, hp_gain
     - the first release's looser notch and HP rows, kept
     - 0.9 to 1.1, -20 dB, -1 to 3 dB
     - 0.985 to 1.018, -35.6 dB, 0.02 to 0.31 dB
   * - ap_lp_fo, ap_bp_q
     - LP fo and BP Q in the all-pass mode against the notch mode
     - 0.5 %, 1 %
     - 0.08 %, -0.29 %
   * - mode_gate_ron
     - Ron of a changeover gate in use over its resistor
     - 2 %
     - 1.77 % at ss_bcs
   * - model_ap_fo
     - the model's AP magnitude at fo against the transistors'
     - 0.2 dB
     - 0.043 dB
   * - logic_bench, logic_reset, logic_reset_state
     - the sequencer's self-checking bench, and its reset test on the outputs
       and on every flop with every input driven
     - 0, 0, 0
     - 0, 0, 0
   * - flow_setup, flow_hold
     - worst slack of the routed sequencer, slow and fast Liberty, 5 %
       derate
     - 0 ns
     - 30.65 ns, 0.127 ns
   * - flow_reg_setup, flow_reg_hold
     - register-to-register slack, with its path
     - 0 ns
     - 38.14 ns, 0.127 ns
   * - flow_recovery, flow_removal
     - release of rst_n at the flops
     - 0 ns
     - 30.65 ns, 0.305 ns
   * - flow_violations, flow_derate, flow_klayout_drc
     - routing violations, derate applied, and markers of the kit's main
       KLayout DRC rules on the routed GDS without the density deck and its
       fill items, the extra rules and the antenna deck
     - 0, 5 %, 0
     - 0, 5 %, 0

The flow constrains en and bias_rdy as asynchronous inputs into their
synchronisers and hold_cycles as a static pin setting, so flow_setup and
flow_hold now report clocked paths. The worst hold path is state[3] to
state[2], and the worst setup figure is the recovery of rst_n at count[0].
The routed sequencer has no LVS. The flow's ``make lvs`` runs without error
but only reports that LVS is not supported on this platform, because the
platform names no KLayout LVS deck, and the sign-off does not judge LVS for
command benches. Its integration relies on two rules: hold_cycles stays fixed
while en is high, and rst_n is released by a synchroniser on clk.

The checks below stand outside the sign-off, each with the run that made it.

.. list-table::
   :header-rows: 1
   :widths: 28 30 42

   * - Check
     - Run
     - Result
   * - LU.b tap distance per isolated well, NBulay ring ties to VDD and
       wide-metal spacing on the drawn CFOA
     - ``make rules`` in the CI run of commit a5b7346
     - no violation: 6 isolated p-wells and the substrate, 6 NBulay tied to
       VDD, Metal1 to Metal5 and TopMetal2
   * - Isolated-NMOS match
     - ``make isonmos`` in the CI run of commit a5b7346
     - circuits match uniquely
   * - Block benches at the crossings
     - ``make crossings`` at commit a5b7346
     - cfoa, startup, trim_loop, powerdown, vddl_loss, biquad_ac, loop,
       trim_step and wake at the eight crossings of the supply, temperature
       and passive ranges: 66 of 72 runs met every row. The wake-up with the
       default hold count met 3 us at every crossing (2.87 us at worst, at
       ss with wcs passives, 3.0 V and 85 C). It missed 3 us with 15 hold
       clocks at the two crossings with wcs passives at 3.0 V and 85 C
       (3.11 and 3.05 us) and with VDD ramping after en at ss with wcs
       passives, 3.0 V and 85 C (3.10 us). lp_offset_systematic read 3.29 to
       3.58 mV at the four crossings at -40 C.
   * - Trim code ladder
     - ``make trim_sweep`` at commit e99a317
     - fo monotonic in the code at tt, ss_cold and ff_hot, every step from
       1.33 to 2.28 %
   * - Model records
     - ``make records`` at commit a520ef9
     - LP response, spectrum and wake-up over hold counts of the model at
       tt, ss_cold and ff_hot. The trim array's off segments were still
       floating in that run.
   * - LP offset budget
     - ``make offset_budget`` on the netlists of commit 7414236
     - 13.0 mV in all, by device (the note on the LP offset budget)

Every finding of the design reviews, with its repair and the test or run
that covers it, is kept in the Copquad design review record.

The items below are not met and stand in signoff/pending, with their
figures from the CI run of commit a5b7346 and from the crossings named above.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Item
     - State
   * - lp_offset (stretch)
     - 11.3 mV sigma over 30 samples at tt against 5 mV. Three recorded
       attempts reached 10.1 mV at best and cost the biquad loop 4.5 degrees
       of phase margin. With both mirrors of every CFOA free of mismatch the
       budget would still hold 8.2 mV.
   * - lp_offset_systematic
     - 3.29 mV at ff_wcs against 3 mV, mostly A1's Z-W offset inside the
       drawn CFOA.
   * - ap_flatness
     - 0.58 dB at ff_wcs and -40 C against 0.5 dB, from the CFOAs' delay.
   * - psrr_lp_1m
     - 29.4 to 34.0 dB against 35 dB, from paths inside the drawn CFOA. The
       rejection at 25 MHz, about 20 dB against an aim of 30 dB, has no row
       yet.
   * - wake_hold_15_hot, wake_vdd_after_en_hot
     - Not CI rows. At the crossings, 15 hold clocks took 3.11 us at ss with
       wcs passives, 3.0 V and 85 C and 3.05 us at ff with wcs passives,
       3.0 V and 85 C, and a wake-up with VDD ramping 2 us after en took
       3.10 us from VDD at the first, against 3 us. The default count of 8
       met 3 us at every crossing.

10. Changes from the original design
====================================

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
     - rppd near 16 kohm (r1, r2, r4, r5), r3 14.6 kohm, r6 12.3 kohm, r7
       13 kohm, r8 5.2 kohm, R1 = R2 near 22 kohm, rq near 13 kohm, cap_cmim
       10 pF at the default trim code
     - 1 MHz with kit parts of sensible area. r3 below r2 takes A1's gain of
       1.07, which puts the notch zero at fo and HP at unity, and r6 sets A4's
       gain to unity
   * - Phase leads
     - none
     - rppd of 2.1 and 0.5 kohm in series with C1 and C2, cap_cmim across r4
       and r8
     - the CFOAs' delay of 6 to 11 ns detuned the notch to 25 dB and peaked HP
       by 2.5 dB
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
     - switch and r7 from BP to A4's Y input
     - r7 from VIN and r8 from BP into X4 through changeover gates with
       dummies, selected by AP_L
     - every output sees the same load in both modes, so fo and Q hold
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
