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
