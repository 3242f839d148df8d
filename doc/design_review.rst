.. ----------------------------------------------------------------------------
.. design_review.rst    Design review findings and what covers them
.. ----------------------------------------------------------------------------

=============================
Copquad design review record
=============================

Each review below worked concrete cases through the design and kept only the
faults that it could show. The findings are numbered once across all the
tables. Rows in ``signoff/copquad.toml`` are the project's own, and rows in
the locked limits are the specification's.

1. Plan review
==============

The plan was reviewed before any design work in three independent readings
that started from the specification and the plan alone, each hunting one kind
of failure: ordinary operation, limits and mode changes, and the budgets. The
readings worked by reading and hand calculation from the kit's model files,
and nothing was simulated. The table below keeps each failing case, its
severity, the fix taken into the plan and the bench or run that now covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - fo centred on R and C alone falls to 0.81 to 0.89 MHz at tt once the
       loaded CFOA gains are counted, and the notch zero moves to 1.08 fo.
     - high
     - R1 = R2 and rq are set from gains measured with real loads. All four
       CFOAs have a 5/3 Z mirror, which restores the summer gain to unity.
     - ``cfoa`` bench (alpha, k, beta, Rx, Rw at every corner, rows
       cfoa_alpha, cfoa_k, cfoa_beta); ``biquad_ac`` rows main_typical,
       lp_fo, notch_ratio, notch_depth.
   * - 2
     - NMOS shifters with body effect lose about 9 % of follower gain, unbalance
       the class-AB loop and eat the sink headroom at ss_cold.
     - high
     - Every follower NMOS sits in a source-tied isolated p-well and every
       follower PMOS in its own source-tied n-well. One isolated
       sg13_hv_nmos was extracted and matched first.
     - ``cfoa`` rows cfoa_alpha, cfoa_gain_spread, cfoa_sink_headroom at every
       corner; the note on the isolated NMOS extraction; the drawn CFOA's
       row x_gain_spread in ``signoff/cfoa.toml``, with DRC and LVS.
   * - 3
     - Z mirrors at 50 uA put the LP noise at 250 to 270 uVrms.
     - high
     - The X stage runs at 15 uA. The noise bench lists the largest
       contributions, rppd resistors among them.
     - ``noise`` bench without KLU, row lp_noise at 27 C and 85 C. It lists
       the largest contributors (``scripts/noise_share.py``), and the row
       rppd_thermal_noise checks that the rppd bodies make thermal noise.
   * - 4
     - Passive extremes paired with mild temperatures hid a 0.817 to 1.247
       fo spread.
     - medium
     - lp_fo and bp_q run at -40, 27 and 85 C at every corner.
     - rows lp_fo and bp_q, fifteen AC runs each (-40, 27 and 85 C at
       each of the five corners).
   * - 5
     - Without VDDL the shifter latches could settle with the bias on or the
       capacitors floating, and the sequencer could finish its hold before
       the analog side was powered.
     - high
     - The shifters are skewed to Y low, the hold shifter is fed inverted so
       that low means held, and bias_gen raises RDY only once the bias is up.
     - ``powerdown`` bench, rows powerdown_current, powerdown_novddl and
       powerdown_held at ff_hot, with and without VDDL; ``wake`` rows
       wake_vdd_after_en and wake_vdd_after_en_sequence, with VDD ramping
       2 us after en.
   * - 6
     - A short hold count could release the capacitors before the bias had
       settled.
     - medium
     - The sequencer counts hold_cycles only after the synchronised ready
       flag.
     - ``startup`` row bias_rdy_order (RDY after the bias is within 5 %);
       ``wake`` rows wake_hold_counts (hold_cycles 1 and 15 at ss_cold) and
       wake_sequence.
   * - 7
     - The THD run was too long for the CPU budget as planned.
     - medium
     - Four coherent periods after 5 us of settling, 10 ns maximum step.
     - ``thd`` bench and its window check in ``scripts/thd.py``.

2. Second review of the plan
============================

Three more cases were found by reading. Each was simulated on the shortest
bench that shows it.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 8
     - The follower offset d = Vsg(P shifter) - Vgs(N output) reaches LP about
       six times larger. The first cut at tt gave +196 mV at -40 C and
       -144 mV at 85 C.
     - high
     - The follower_trim cell holds a replica of each follower half at
       VMID with its output device at a fixed current, and two OTAs move the
       shifter bias lines until both replicas read VMID. The OTAs are sized
       so that their own noise stays below that of one CFOA.
     - row lp_offset_mean on ``biquad_ac`` at every corner.
   * - 9
     - A special A1 mirror passes in schematic but breaks when one drawn CFOA
       serves all four positions.
     - medium
     - All four CFOAs have the same 5/3 mirror from the first schematic.
     - row cfoa_k; lp_fo and notch rows.
   * - 10
     - No figure is taken at HP or NOTCH, so a dead A4 or r4 on BP passes.
     - medium
     - ``biquad_ac`` measures the notch frequency over fo, the notch depth and
       the HP gain at five times fo.
     - rows notch_ratio, notch_depth, hp_gain at every corner; planted fault
       ``tests/faults/r4_on_bp.patch``.

3. Review of the first cut
==========================

The first cut was reviewed at the sign-off corners, at the crossings of the
supply and temperature ranges, with transistors against passives, with a
second mismatch seed and in mode changes, all on schematic netlists. The
table below keeps each finding with its repair and the test or run that
covers it. The set-up of the two README commands, found in the same review,
is listed first.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 11
     - ``make main`` and ``make test`` failed in a clean clone with an empty
       HOME, because the python3 on PATH had no numpy, matplotlib or pytest.
     - high
     - Both targets run ``scripts/setup.sh`` first, which installs the Debian
       packages that they use where they are missing, and the Makefile runs
       ``/usr/bin/python3``.
     - both README commands in a clean clone with an empty HOME, ``make main``
       first, recorded in section 2 of the README.
   * - 12
     - bias_gen at ff transistors with wcs passives, 3.6 V and -40 C never
       settled, because the start-up kick fired every 0.29 us. RDY stayed
       low and the filter never woke.
     - high
     - The start-up pull-up is a fixed stack of four long PMOS devices with
       their gates on VSS (0.3 to 0.7 uA), against a half-unit detector that
       takes 4 uA or more once the core runs. The cascode boost is gone, each
       cascode generator runs at two units, and the qualifier stays on while
       EN is high, so nothing switches between the kick and RDY.
     - project corner ff_wcs in ``signoff/copquad.toml``, where every row
       runs, and the rows bias_startup_ff_wcs_hot and
       bias_rdy_order_ff_wcs_hot at its other supply and temperature end;
       the startup runs of the record of the block benches at the crossings.
   * - 13
     - At ss transistors with bcs passives, 3.0 V and 85 C, RDY rose 5.9 ns
       before the bias was within 5 %.
     - medium
     - As 12.
     - row bias_rdy_order at the project corner ss_bcs, and the rows
       bias_startup_ss_bcs_cold and bias_rdy_order_ss_bcs_cold at its other
       supply and temperature end.
   * - 14
     - RDY watched only bias_gen's own lines, while the trimmed VBN and VBP
       and the cascode line VBPC, with its real load of about 2.1 pF, settled
       after it.
     - medium
     - ``benches/startup.sp`` runs two whole copquad copies, so each bias
       line carries its real load, and counts the bias as settled only when
       the trimmed unit currents are within 5 % and both cascode lines within
       5 mV. The ready timer capacitor went from 0.94 to 1.05 pF, so RDY
       clears VBPC, the last line to settle.
     - row bias_rdy_order at every corner and the crossing rows of 12 and 13.
       The least margin, 63 ns at ff, 3.0 V and 85 C in the startup runs of
       the note on the bias start-up, is run in CI by the row
       bias_rdy_order_ff_hot_low_supply (corner ff_hot at 3.0 V).
   * - 15
     - VDDL lost while enabled kept the filter at full current, because the
       shifters returned to their safe state only by leakage.
     - high
     - The cell ``vddl_detector`` on VDD senses VDDL through an NMOS against
       a long PMOS stack, with hysteresis (VDDL counts as back at 0.65 to
       0.85 V), and drives a force input of both level shifters. It draws
       0.04 to 0.13 uA while VDDL is present.
     - ``benches/vddl_loss.sp``, rows vddl_loss_current and vddl_loss_held at
       every corner; the note on VDDL loss.
   * - 16
     - The two follower_trim OTA loops had no stability bench.
     - medium
     - ``benches/trim_loop.sp`` breaks each loop between its trimmed line and
       the replica shifter gate, and ``scripts/loop_margin.py`` reads their
       margins. The biquad loop's gain margin is read in the same way.
     - rows trim_phase_margin, trim_gain_margin and loop_gain_margin at every
       corner, the trim loops at 83.1 degrees and 23.8 dB at worst in the CI
       run of commit 536f51d; ``tests/test_loop_margin.py``.
   * - 17
     - The powered-down testbench did not converge at ff, 3.6 V and -40 C.
     - medium
     - ``benches/powerdown.sp`` ramps VDD from zero instead of starting from
       the powered-down operating point, with VDDL up before VDD, up 2 us
       after it, or absent.
     - rows powerdown_current, powerdown_novddl, powerdown_held and
       powerdown_held_novddl; the powerdown and wake runs of the record of the
       block benches at the crossings; the note on the powered-down operating
       point.
   * - 18
     - ``scripts/noise_share.py`` added per-device totals, which do not add in
       power, so its shares were wrong.
     - low
     - Each contributor's density is integrated over the band, and the
       contributions add in power to the total.
     - ``tests/test_noise_share.py`` on a density plot with a known answer.
   * - 19
     - The CFOA schematic was a script-typed grid of labelled devices with no
       wires and no symbol.
     - medium
     - ``xschem/cfoa.sch`` is drawn with wires, signal flow from Y to W and a
       reason beside each device, with the symbol ``xschem/cfoa.sym``. The
       typing script is retired. The P shifter's source headroom is measured
       beside the N sink's.
     - the netgen match against the old netlist, recorded once in the note
       on the drawn CFOA schematic; row cfoa_source_headroom at every corner.
   * - 20
     - LP fo sat 2.3 % and 2.4 % inside its window, and the CFOAs added
       about 3 % of fo drift over temperature on top of rppd's 2.1 %.
     - medium
     - The CFOA share was found from the cfoa bench over temperature (Rx and
       Rw rise 12 to 15 % from -40 to 85 C). Two attempts to cut it cost the
       noise margin or the follower offset and were not kept. The integrator
       resistors and rq were re-centred on the extracted CFOA, which leaves
       2.3 % and 2.4 % at the two ends, short of the 4 % aimed for.
     - row lp_fo on the extracted CFOAs at every corner and temperature; the
       note on the fo margin, with its three attempts.

4. Findings in the drawn CFOA
=============================

One more failing case was found when the extracted CFOA was put into the
biquad.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 21
     - Magic wrote each finger of the drawn CFOA as a device of its own, 187
       in each position, and ngspice lost the enabled operating point at
       ss_cold and the powered-down one at ff_hot.
     - high
     - ``scripts/fingers.py`` merges parallel fingers into one device with
       its finger count, keeping each junction on its own net, before the
       well junctions are added.
     - ``tests/test_fingers.py``; every row of ``signoff/copquad.toml`` on
       the extracted CFOA; the note on the operating point lost with the
       extracted CFOA.

5. Review of the drawn CFOA, the model, the logic and the datasheet
===================================================================

The release that met every row in CI was reviewed in four readings, each in
a clean clone of its own. The layout reading extracted the CFOA again, listed
the device order of every row from the GDS and ran the layout-rules script on
altered copies of the drawing. The model reading ran the model bench at
corners that CI does not run and on altered copies of the model. The
documents reading compared every figure of the README and the datasheet with
a fresh CI run. The table below keeps each finding with its repair and the
test or run that covers it. Where the repair is still in work, the fix is the
one planned and the covering rows are named without figures.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 22
     - The LU.b check gathered the P+ taps of every isolated well into one
       set, so a well's N+ could count the taps of a neighbouring well on
       another net. With MN7's p-well tapped only at its left end, 31.1 um²
       of its N+ lay more than 20 um from any tap of its own well, and the
       check passed.
     - high
     - ``scripts/layout_rules.py`` takes each piece of NBulay outside NWell
       as one well and measures its N+ against that well's own P+ taps, and
       the substrate's N+ against substrate ties.
     - tests test_lu_b_counts_only_the_wells_own_taps (two drawn wells, in
       both orders) and test_well_tapped_at_one_end_fails_lu_b (MN7 tapped
       at one end in the drawn CFOA, which the old check passed and the new
       one fails); ``make rules`` on the drawn CFOA.
   * - 23
     - Nothing showed that the NBulay rings reach VDD. With MN7's two ring
       taps left out, the GDS built and the layout rules passed. Magic named
       the floating ring dw_2559_n16316#, a node that reaches no device, and
       ``scripts/isolwells.py`` still put the well junctions on VDD, so the
       simulated view showed a tied well over a floating PNP base.
     - high
     - ``make rules`` follows KLayout connectivity from the VDD label to
       every NBulay and its ring, and ``scripts/isolwells.py`` refuses a well
       net that the schematic lacks.
     - the planted patch ``tests/cases/layout_rules/mn7_ring_floating.patch``,
       built by Magic in a copy, which must fail both (tests
       test_floating_ring_fails_the_ring_tie and
       test_floating_ring_is_refused_by_isolwells).
   * - 24
     - The model was judged on fo alone, against 3 %. Altered models without
       the Z-node capacitance (fo 1.56 % off) or with the CFOA lags replaced
       (Q 4.5 % off) passed. The model's LP DC gain, 1.1 % low at every
       corner, was compared with nothing. Its wake time was compared with a
       circuit driven by the model's own EN_L and HOLD_L edges rather than
       from the release, where the model settles 26 to 40 ns late (2.7 to
       4.0 %), and the bench reran the model with the circuit's RDY time
       whenever the two disagreed.
     - high
     - Project rows on the model bench for fo, Q, the LP DC gain and the
       wake error from the release, the RDY disagreement given as a figure
       without a rerun, and a planted fault in the model itself.
     - rows model_fo_tight, model_fo_code0, model_fo_code31, model_q,
       model_lp_dc, model_wake and model_rdy at every corner, worst 0.14 %,
       0.16 %, 0.001 dB, 0.96 % and 0.9 ns in the CI run of commit 9b7b70c;
       the planted ``tests/faults/model_no_cz.patch`` (Z-node capacitance
       left out, fo 1.89 % off at ss_cold at commit 58e58f6), caught by
       model_fo_tight. The DC
       gain came from a Z-node resistance misread through the CFOA bench's
       50 ohm VMID and from X nodes taken as VMID (note on the model's DC
       gain).
   * - 25
     - The flow's slack came from input and output constraints of its own
       making. The 0.114 ns hold slack was en into its first synchroniser
       flop with a 0 ns minimum input delay, and the 29.9 ns setup slack an
       input path with 8 ns of input delay. Register-to-register slack and
       the recovery and removal of the reset were not reported, and the
       routed block had no DRC.
     - medium
     - en and bias_rdy are constrained as asynchronous inputs, the
       register-to-register slack and the recovery and removal slack of
       rst_n are reported, and the kit's minimal KLayout deck runs on the
       routed GDS.
     - rows flow_reg_setup, flow_reg_hold, flow_recovery, flow_removal and
       flow_klayout_drc: 38.14 ns, 0.127 ns, 30.65 ns, 0.305 ns and 0 markers
       in the CI run of commit 9b7b70c, with hold_cycles a static pin setting
       and en and bias_rdy false paths into their synchronisers.
   * - 26
     - The datasheet said that every figure came from the sign-off run while
       it quoted figures from notes, the crossings and older runs. Its fo
       mismatch sigma of 0.9 % was the first cut's, where CI's own samples
       give 1.0 %, so about one part in a hundred fails lp_fo at the slow,
       hot end. Power stood at tt alone (2.69 mW) while ff_hot draws 3.73 mW.
       It gave no corners, operating conditions, input resistance or
       sequencer timing, did not say which cells are drawn or how large the
       block is, and wrote "extracted" and "passes DRC" without saying what
       the extraction holds and which rules were run.
     - medium
     - The verification summary holds what the sign-off runs, and every
       other figure names its run. The datasheet gives the corners, the
       operating conditions, the input resistance, the output loads, the
       sequencer's ports and timing, the drawn cells and an area estimate,
       and qualifies the extracted view and the DRC in full. The row
       power_every_corner holds power at every corner, and the
       characteristics table keeps out the rows that check the design.
     - row power_every_corner; ``tests/test_datasheet_table.py``, which
       requires every row of the configuration to be a characteristic or a
       verification row; reading at review.
   * - 27
     - This record reused the finding numbers 8 to 10, said nine AC runs
       where CI makes fifteen, quoted the trim-loop margins from no run and
       covered the 63 ns RDY case with a row that never ran it.
     - low
     - One numbering, figures from named runs, and a row at ff_hot and 3.0 V
       for the RDY case.
     - row bias_rdy_order_ff_hot_low_supply; reading at review.
   * - 28
     - The reset test checked only the outputs. With hold_cycles unknown
       after reset the state machine sat in HOLD with an unknown count while
       the outputs read as known, and the test passed.
     - medium
     - A second sequencer in the reset test has every input driven, and every
       flop (the synchronisers, the state and the count) is checked for
       unknown values from its reset on.
     - row logic_reset_state; the planted
       ``tests/cases/logic/count_without_reset.patch``, which must raise
       logic.unknown_state while logic.unknown_outputs stays 0
       (``tests/test_logic.py``).


6. Review of the plan for the trim and the modes
================================================

The plan for the fo trim, the balanced notch summer and the all-pass mode was
reviewed before any design work in one reading of the specification and the
plan, by hand calculation from the kit's files. The all-pass weights were
checked and hold in sign and value. Findings 29, 32 and 33 belong to the
notch summer and the all-pass mode, which came after the trim.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 29
     - Opening r4 and r5 and adding the all-pass resistor r8 changes the
       loads on HP, LP and BP, so in the all-pass mode Q rises 3 to 4 % and
       fo falls by up to 0.8 %. A code searched in one mode then misses by
       about 1.5 % in the other.
     - high
     - r4, r5, r7 and r8 stay on their sources in both modes. The cell
       mode_gates steers each far end to X4 or into a dummy of the X4 input
       resistance.
     - rows ap_lp_fo and ap_bp_q at every corner and -40, 27 and 85 C:
       LP fo within 0.08 % and BP Q within 0.32 % of the notch mode
       (CI run of commit 53e8a37).
   * - 30
     - With a 7.7 pF fixed part the slow end kept only 0.35 LSB once the off
       segments' bottom plates and switch junctions (about 66 fF at code 0)
       and the Z-node capacitance were counted, so a slow-passive part
       2.5 sigma low ended at code 0 at 0.981 MHz.
     - medium
     - The fixed part (6.97 pF) and the LSB (0.175 pF units) are sized for
       margin at both ends of the code range.
     - row trim_code_range at every corner: codes 4 (ss_cold) to 28
       (ff_hot) in the CI run of commit 9b7b70c.
   * - 31
     - Bisection against 1.000 MHz ends on one side of the target, up to a
       whole step (1.77 %) away. A slow-passive part at +0.8 sigma got code 0
       at 1.0177 MHz where code 1 gives 1.000 MHz.
     - medium
     - The search compares the neighbouring code and keeps the nearer.
     - row trim_fo at every corner (0.9997 to 1.0059 MHz in the CI run of
       commit 9b7b70c) and the search tests of ``tests/test_trim.py``.
   * - 32
     - Changeover gates sized like the wake switches (1.2 kohm at ss and
       -40 C) in series with r8 lower the BP weight by 11 %, so the all-pass
       response dips 2.2 dB at fo by an amount that moves with the corner.
     - medium
     - Each gate's conductance is scaled with its resistor and r8 is set from
       the measured BP peak. Ron is 1.8 % of r8 at worst.
     - rows mode_gate_ron (1.77 % at worst) and ap_flatness, which stays
       pending (finding 37).
   * - 33
     - The plan moved the notch zero with A4's gain and with r4/r5 as well as
       r3, which would overshoot it to 1.03 to 1.05 fo. About 0.9 dB of HP's
       gain at five times fo is the loop's excess phase, not the summer gain.
     - low
     - r3 alone places the zero, with r4 = r5, and sets HP's gain. HP is
       judged at 5 fo, where the phase leads make it flat (finding 36).
     - rows notch_position (0.985 to 1.018), hp_passband (-0.12 to 0.40 dB),
       notch_passband_low and notch_passband_high at every corner and
       -40, 27 and 85 C.

7. Findings in the trim
=======================

Two failing cases were found while the trim array was simulated in the
biquad.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 34
     - With TRIM_L driven from fixed 1.2 V sources, the vddl_loss bench left
       the two set bits of code 17 high after VDDL fell. Their shifters then
       had both latch sides pulled low and drew 93 uA at tt.
     - medium
     - The design was kept. The benches drive each bit as a fraction of
       their own VDDL, as the 1.2 V logic would, and the datasheet requires
       TRIM_L from the VDDL domain.
     - rows vddl_loss_current and vddl_loss_held at every corner; the note
       on the trim inputs without VDDL.
   * - 35
     - At -40 C the operating point of biquad_ac failed at ff_hot and ff_wcs
       at every code but 31, because the trim shifters with a low input hold
       a node by leakage alone and the kit's OSDI MOS models add no gmin.
       Once it converged, LP THD at ff_wcs read -72.1 dBc against -89.6 dBc
       before the trim, because the floating bottom plates of the off
       segments settled near ground and their switch junctions swung through
       zero bias.
     - high
     - The biquad's configuration sets rshunt to 1 Tohm, and a small NMOS on
       the complementary bit shorts each off segment, so its plate holds the
       DC level of Z.
     - rows lp_fo and bp_q at -40 C and lp_thd at every corner, the trim
       search at three temperatures; the note on the trim array's operating
       point and floating plates.


8. Findings in the notch summer and the all-pass mode
=====================================================

The failing cases below were found while the balanced notch summer, the
all-pass mode, the supply rejection and the LP offset were worked on. Each
has a note under doc/notes with its figures.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 36
     - The integrators and A1 lag by a few degrees at fo, a delay of about
       6 to 11 ns each. The lag put LP 4 degrees behind HP at the notch,
       which held the depth near 25 dB, and peaked HP by 2.5 dB at 2 fo.
     - medium
     - rppd in series with C1 and C2 (XRZ1, XRZ2) and cap_cmim across r4
       (XC4) lead the paths back. The leads are passive ratios, so the
       delay's share still moves with fo over the corners.
     - row notch_depth_balanced, 35.6 dB at worst (CI run of commit 53e8a37); the note on
       the notch summer's balance.
   * - 37
     - In the all-pass mode the BP term's phase error grows with fo, which
       the passive corners move by a factor of 1.6, so the ripple spans
       about 1.1 dB between ff_wcs at -40 C and ff_hot at 85 C however r8
       and its lead are set.
     - medium
     - Open. Three recorded attempts on r8 and XC8 reached 0.54 dB at best
       against 0.5 dB.
     - row ap_flatness, pending at 0.58 dB (CI run of commit 53e8a37); the note on the
       all-pass magnitude.
   * - 38
     - Changeover gates switched by fast, simultaneous edges kicked LP by
       3.8 mV, and by 10.3 mV when both gates of a pair ramped together,
       against 3 mV.
     - medium
     - The gate driver ramps AP over about 50 ns and APB after it, so each
       changeover makes its new path before it breaks the old one.
     - finding 42, which replaced the driver; the note on the
       mode-change kick.
   * - 39
     - With the mode shifter and its gates the operating point failed at
       some corners at -40 C, and a mode set by alter after the first
       operating point kept its old latch state at ss_cold.
     - high
     - rshunt of 100 Gohm and abstol and vntol of 100 pA and 10 uV in the
       biquad's configuration; biquad_ac runs the all-pass mode in a second
       copy, and ap_toggle ramps VDD from zero.
     - every biquad_ac and ap_toggle run of CI run of commit 53e8a37; the note on the
       operating point with the mode shifter.
   * - 40
     - The LP offset had a systematic part of 9.8 to 13.9 mV at every
       corner, from the followers' X-Y offsets, which the replica servo left
       because its current sources and OTA loads did not copy the CFOA's
       operating point, and from A1's Z-W offset through r3.
     - medium
     - The replica current sources of follower_trim are cascoded and copy
       the N half's current, and its OTA loads sit at the unit devices'
       density. A1's Z-W offset remains and needs a change of the drawn
       CFOA.
     - rows lp_offset_mean and lp_offset_max, and lp_offset_systematic,
       pending at 3.29 mV (CI run of commit 53e8a37); the note on the systematic LP offset.
   * - 41
     - The rejection of VDD at LP at 1 MHz is 29 to 34 dB against 35 dB, and
       about 20 dB at 25 MHz. The largest paths are the P mirror of the LP
       integrator and the isolated p-wells of its CFOA on their NBulay ring
       at VDD, both inside the drawn CFOA.
     - medium
     - Open. Nine recorded attempts outside the CFOA were not enough; the
       follower_trim change raised the 1 kHz figure to 58 dB or more.
     - rows psrr_lp_1k and psrr_lp_1k_45, and psrr_lp_1m, pending at
       29.4 to 34.0 dB (CI run of commit 53e8a37); the note on supply rejection.
   * - 42
     - The toggle bench changed the mode at one phase of its input, with LP
       near VMID, and read 2.02 mV. At other phases the kick reached
       10.2 mV at ss_cold: APB began to fall while AP's gates were not yet
       on, and r5's end floated toward LP for about 5 ns.
     - high
     - APB's stage ramps about three times slower than AP, so that every
       changeover is made before it breaks; the bench changes the mode at
       eight phases of its input, four each way.
     - rows ap_toggle_lp (2.03 mV) and ap_toggle_settle (360 ns),
       CI run of commit 53e8a37; the note on the mode-change kick.
   * - 43
     - The planted fault on the mode gates was not caught, because the
       configuration reads each leaf from its netlist with wire loads under
       build/, which the faulted copy did not remake; and CI took 36
       minutes for copquad alone, against 20 for the whole.
     - medium
     - The fault's entry remakes the leaf's netlist. The wake bench's clock
       reaches the sequencer's bridge without a standard-cell buffer, whose
       edges held two thirds of the wake runs' time points.
     - the faults check of CI run of commit 53e8a37; the notes on the planted fault in a
       leaf and on the sign-off time.
   * - 44
     - Devices outside the valid range of the kit's HV MOS models (L from
       0.45 um for NMOS or 0.40 um for PMOS to 10 um, W a finger from 0.3
       to 10 um): bias_gen's start-up pull-ups and vddl_detector's divider
       at 16 to 20 um long, and single fingers of 15 to 20 um in bias_gen's
       mirrors and cascodes and in follower_trim's replica sources and OTA
       loads. A 20 um channel in the mode gates' driver made an operating
       point fail.
     - medium
     - Open. The mode gates keep to the range. The other cells are split
       into fingers and stacks within it when each is drawn, and their rows
       are run again then.
     - found by a scan of every leaf's device sizes against the range in
       the model library's header; the note on the mode-change kick.

9. Findings in the wake-up
==========================

One failing case was found in the wake-up at a crossing of the ranges. It is
numbered after findings 45 to 67, which come from the review of commit
1cba3e7 and of the plans for the CFOA revision and the current mode and are
not yet carried in this record.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 68
     - Woken 40 us after power-up at ss, wcs passives, 3.0 V and 85 C, LP
       settled 3.041 us after en.
     - medium
     - VBPC's generator at three units and a 0.91 pF ready timer.
     - row wake_slow_hot, 2.87 us (CI run of commit a5b7346).
