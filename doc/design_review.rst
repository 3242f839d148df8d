.. ----------------------------------------------------------------------------
.. design_review.rst    Design review findings and what covers them
.. ----------------------------------------------------------------------------

=============================
Copquad design review record
=============================

1. Plan review
==============

The plan was reviewed before design work by readers who had only the
specification and the plan, and who worked each case by hand from the kit's
model files. The table below keeps each failing case, its severity, the fix
taken into the plan and the bench or run that now shows it. Rows in
``signoff/copquad.toml`` are the project's own; rows in the locked limits are
the specification's.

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
     - rows lp_fo and bp_q, nine AC runs each.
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
     - row lp_offset_mean on ``biquad_ac`` at every corner and temperature.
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
second mismatch seed and in mode changes. The table below keeps each finding
with its repair and the test or run that shows it. The set-up of the two
README commands, found in the same review, is listed first.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - --
     - ``make main`` and ``make test`` failed in a clean clone with an empty
       HOME, because the python3 on PATH had no numpy, matplotlib or pytest.
     - high
     - Both targets run ``scripts/setup.sh`` first, which installs the Debian
       packages that they use where they are missing, and the Makefile runs
       ``/usr/bin/python3``.
     - both README commands in a clean clone with an empty HOME, ``make main``
       first, recorded in README section 2.
   * - 8, 9
     - bias_gen at ff transistors with wcs passives, 3.6 V and -40 C never
       settled, because the start-up kick kept refiring. At ss transistors
       with bcs passives, 3.0 V and 85 C, RDY rose 5.9 ns before the bias
       was within 5 %.
     - high
     - The start-up pull-up is a fixed stack of four long PMOS devices with
       their gates on VSS (0.3 to 0.7 uA), against a half-unit detector that
       takes 4 uA or more once the core runs. The cascode boost is gone, each
       cascode generator runs at two units, and the qualifier stays on while
       EN is high, so nothing switches between the kick and RDY.
     - project corners ss_bcs and ff_wcs in ``signoff/copquad.toml``, where
       every row runs, and the rows bias_startup_ss_bcs_cold,
       bias_rdy_order_ss_bcs_cold, bias_startup_ff_wcs_hot and
       bias_rdy_order_ff_wcs_hot at the other supply and temperature ends;
       ``doc/crossings.rst``.
   * - 10
     - RDY watched only bias_gen's own lines, while the trimmed VBN and VBP
       and the cascode line VBPC, with its real load of about 2.1 pF, settled
       after it.
     - medium
     - ``benches/startup.sp`` runs two whole copquad copies, so each bias
       line carries its real load, and counts the bias as settled only when
       the trimmed unit currents are within 5 % and both cascode lines within
       5 mV. The ready timer capacitor went from 0.94 to 1.05 pF, so RDY
       clears VBPC, the last line to settle, by 63 ns or more.
     - row bias_rdy_order at every corner and at the crossing rows above.
   * - 11
     - VDDL lost while enabled kept the filter at full current, because the
       shifters returned to their safe state only by leakage.
     - high
     - The cell ``vddl_detector`` on VDD senses VDDL through an NMOS against
       a long PMOS stack, with hysteresis (VDDL counts as back at 0.65 to
       0.85 V), and drives a force input of both level shifters. It draws
       0.04 to 0.13 uA while VDDL is present.
     - ``benches/vddl_loss.sp``, rows vddl_loss_current and vddl_loss_held at
       every corner; the note on VDDL loss.
   * - 12
     - The two follower_trim OTA loops had no stability bench.
     - medium
     - ``benches/trim_loop.sp`` breaks both loops at the OTA outputs, and
       ``scripts/loop_margin.py`` reads their margins. The biquad loop's gain
       margin is read in the same way.
     - rows trim_phase_margin, trim_gain_margin and loop_gain_margin at every
       corner (84.1 degrees and 26.2 dB at tt, 83.3 and 28.4 at ss_cold,
       84.3 and 23.8 at ff_hot on the schematic); ``tests/test_loop_margin.py``.
   * - 13
     - The powered-down testbench did not converge at ff, 3.6 V and -40 C.
     - medium
     - ``benches/powerdown.sp`` ramps VDD from zero instead of starting from
       the powered-down operating point, with VDDL up before VDD, up 2 us
       after it, or absent.
     - rows powerdown_current, powerdown_novddl, powerdown_held and
       powerdown_held_novddl; the powerdown and wake runs of
       ``doc/crossings.rst``; the note on the powered-down operating point.
   * - 14
     - ``scripts/noise_share.py`` added per-device totals, which do not add in
       power, so its shares were wrong.
     - low
     - Each contributor's density is integrated over the band, and the
       contributions add in power to the total.
     - ``tests/test_noise_share.py`` on a density plot with a known answer.
   * - 15
     - The CFOA schematic was a script-typed grid of labelled devices with no
       wires and no symbol.
     - medium
     - ``xschem/cfoa.sch`` is drawn with wires, signal flow from Y to W and a
       reason beside each device, with the symbol ``xschem/cfoa.sym``. The
       typing script is retired. The P shifter's source headroom is measured
       beside the N sink's.
     - the netgen match against the old netlist, recorded once in the note
       on the drawn CFOA schematic; row cfoa_source_headroom at every corner.
   * - 16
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
   * - 17
     - Magic wrote each finger of the drawn CFOA as a device of its own, 187
       in each position, and ngspice lost the enabled operating point at
       ss_cold and the powered-down one at ff_hot.
     - high
     - ``scripts/fingers.py`` merges parallel fingers into one device with
       its finger count, keeping each junction on its own net, before the
       well junctions are added.
     - ``tests/test_fingers.py``; every row of ``signoff/copquad.toml`` on
       the extracted CFOA; the note on the operating point lost with Magic's
       fingers.
