# Copquad

Copquad is a continuous-time universal biquad of four current-feedback op-amps (CFOAs) for IHP SG13G2. It is the anti-aliasing filter in front of the ADC of a duty-cycled sensor readout. It low-passes at about 1 MHz with a Q of 0.82, runs from one 3.0 to 3.6 V supply with every signal referred to the mid-rail VMID, and settles within 3 us of enable. LP, BP, HP and notch outputs are brought out. A 5-bit trim of both integrating capacitors sets fo to 1.000 MHz at 27 C.

## 1. Block diagram

```
                 r1           +-------------- r2 (LP) -----------------+
   VIN ----------/\/\--+      |  +----------- rq (BP) ------------+    |
                       |      |  |                                |    |
                     X1|<-----+--+                                |    |
          VMID --- Y1 [A1 summer] Z1--r3--VMID                    |    |
                           W1 = HP ---> Y2 [A2 integrator] W2 = BP +--> Y3 [A3 integrator] W3 = LP --+--> 1 pF
                                        X2--R1--VMID               X3--R2--VMID                  |
                                        Z2--RZ1--C1--VMID          Z3--RZ2--C2--VMID             |
                                        +--wake switch-- VMID      +--wake switch-- VMID         |
          HP --r4||C4--+   mode_gates: AP_L low, r4 and r5 to X4                                 |
          LP --r5------+   AP_L high, r7 and r8 to X4, the others to a dummy                     |
          VIN --r7-----+                                                                         |
          BP --r8||C8--+--> X4 [A4 summer] Y4 = VMID, Z4--r6--VMID, W4 = NOTCH or all-pass       |

   bias_gen (constant-gm, start-up, EN, RDY) --> follower_trim (replica servo) --> A1..A4
   copquad_seq (1.2 V, outside the cell) --> EN_L, HOLD_L --> level shifters --> bias EN, wake switches
   AP_L (1.2 V) --> level shifter --> mode_gates, notch or all-pass at NOTCH
   TRIM_L4..TRIM_L0 (1.2 V, static) --> level shifters --> C1 and C2, binary cap_cmim arrays on one code
```

Each CFOA has a class-AB Y-X follower, low-voltage cascode mirrors with a 5/3 ratio into Z, and an identical Z-W follower. Every follower NMOS sits in a source-tied isolated p-well and every follower PMOS in its own n-well. The bias is a constant-gm beta multiplier on rppd, so the follower transconductances track the rppd filter resistors. The follower_trim cell nulls the N/P offset of the followers, which the biquad would otherwise raise six times at LP.

The drawn CFOA (83.5 x 106.3 um) is shown below, with its P mirror and cascode rows at the top, the follower rows in the middle and the N cascode and mirror rows at the bottom.

![drawn CFOA](doc/plots/cfoa_layout.png)

The Copquad datasheet gives the pins, the operating conditions and corners, the electrical characteristics, the typical curves, the power modes and the sequencer's timing, the use of the model, the verification summary and the changes from the original design. The fo trim and its pins TRIM_L4..TRIM_L0 are described in the datasheet.

## 2. Results

The figures below come from `.ci/run` on a clean clone of commit a5b7346 (2026-12-25), whose `make test` ran `signoff run signoff/cfoa.toml` to SIGNOFF PASS and `signoff run signoff/copquad.toml` to SIGNOFF OPEN: every check passed, the six planted faults of copquad were caught, and what failed is on the pending list, where four rows are not met. Only SIGNOFF PASS is signed off, so copquad at this commit is not signed off. The whole of `.ci/run` took 17 minutes 15 s on 8 cores. In the biquad the CFOA is the drawn one in all four positions, in Magic's extraction with capacitance only, its parallel fingers merged and the junctions of its wells added. The other cells are schematic netlists with estimated wire loads. Every row runs at the default trim code 17 unless it searches or names a code. The worst value over the row's corners (tt, ss_cold, ff_hot and the project's ss_bcs and ff_wcs), temperatures or samples is given.

| Row | Limit | Worst figure | Where | View |
|---|---|---|---|---|
| main_typical, LP fo | 0.90 to 1.10 MHz | 0.956 MHz | tt | extracted CFOA |
| lp_fo, LP fo | 0.75 to 1.25 MHz | 0.766 to 1.225 MHz | ss_cold 85 C, ff_hot -40 C | extracted CFOA |
| bp_q, Q at BP | 0.70 to 0.95 | 0.797 to 0.836 | ff_wcs -40 C, ss_bcs 85 C | extracted CFOA |
| bp_q_mismatch | 0.70 to 0.95 | 0.813 to 0.827 | tt, 10 samples | extracted CFOA |
| wake_settle, enable to LP within 1 % | 3 us | 2.52 us | ss_cold | extracted CFOA |
| lp_thd, 100 kHz, 0.6 Vpp | -46 dBc | -88.8 dBc | ff_wcs | extracted CFOA |
| lp_thd_mismatch | -46 dBc | -92.4 dBc | tt, 10 samples | extracted CFOA |
| lp_noise, 1 kHz to 2 MHz | 250 uVrms | 222.3 uVrms | tt, 85 C | extracted CFOA |
| power | 4 mW | 2.63 mW | tt | extracted CFOA |
| powerdown_current | 2 uA | 0.123 uA | ff_hot | extracted CFOA, well leakage added |
| loop_stability, phase margin | 45 deg | 57.6 deg | ss_bcs | extracted CFOA |
| bias_startup | 1 us | 0.69 us | ss_bcs | schematic bias_gen, extracted CFOA loads |
| lp_dc_gain (stretch) | +-0.2 dB | 0.036 dB | ss_bcs | extracted CFOA |
| lp_offset (stretch), sigma | 5 mV | 11.3 mV, not met | tt, 30 samples | extracted CFOA |
| x_gain_spread (signoff/cfoa.toml) | 0.02 | 0.013 | ss_cold | drawn CFOA alone, LVS clean, DRC clean with the kit's deck without density and antenna rules |
| model_fo, model fo against the transistors | 3 % | 0.084 % | ff_wcs | model against extracted CFOA |
| logic_bench, sequencer bench failures | 0 | 0 | RTL, with the model | model and RTL |
| logic_reset, unknown outputs after reset | 0 | 0 | RTL, Icarus | RTL |
| flow_setup, flow_hold, worst slack with 5 % derate | 0 ns | 30.65 ns, 0.127 ns | slow, fast Liberty | routed sequencer |
| flow_violations, flow_derate | 0, 5 % | 0, 5 % | stock ORFS flow | routed sequencer |

The trim rows of signoff/copquad.toml were met at every corner in the same run. The trim search put fo at 0.9986 to 1.0055 MHz at 27 C (limit 0.985 to 1.015 MHz) with codes 4 to 28 (limit 2 to 29), and the searched code held fo within 0.971 to 1.040 MHz from -40 to 85 C (limit 0.95 to 1.05 MHz), Q within 0.798 to 0.843 and the noise at 85 C at 239.2 uVrms at worst (ss_cold, limit 250 uVrms). The step from code 15 to 16 was 1.72 to 1.73 %, and the MSB switch's Ron C 0.82 ns at worst (ss_bcs, limit 1 ns).

The notch and all-pass rows of the same run are listed below, each at every corner and at -40, 27 and 85 C.

| Row | Limit | Worst figure | Where |
|---|---|---|---|
| notch_position, notch over LP fo | 0.98 to 1.02 | 0.985 to 1.018 | ff_wcs -40 C, ss_bcs 85 C |
| notch_depth_balanced | -35 dB | -35.6 dB | ff_wcs -40 C |
| hp_passband, HP at 5 fo | +-0.5 dB | -0.12 to +0.40 dB | ss_cold 85 C, ff_hot -40 C |
| notch_passband_low, NOTCH at 1 kHz | +-0.5 dB | -0.25 to +0.07 dB | ss_cold 85 C, ff_wcs -40 C |
| notch_passband_high, NOTCH at 5 fo | +-0.5 dB | -0.41 to +0.49 dB | ss_cold 85 C, ff_hot -40 C |
| ap_flatness, AP ripple 1 kHz to 5 fo | 0.5 dB | 0.58 dB, not met (pending) | ff_wcs -40 C |
| ap_phase, AP phase change DC to fo | 170 to 190 deg | 181.9 to 182.6 deg | ff_hot 85 C, ff_wcs -40 C |
| ap_lp_fo, ap_bp_q, fo and Q against the notch mode | +-0.5 %, +-1 % | 0.08 %, -0.29 % | ss_cold 85 C, ss_bcs 85 C |
| mode_gate_ron, gate Ron over its resistor | 2 % | 1.77 % | ss_bcs |
| ap_toggle_settle, NOTCH after AP_L changes, eight edges | 1000 ns | 359 ns | ss_bcs |
| ap_toggle_lp, LP disturbance, eight edges | 3 mV | 2.03 mV | ff_hot |
| model_ap_fo, model AP at fo against the transistors | 0.2 dB | 0.043 dB | ff_wcs |

The project's other rows were met in the same run, apart from the pending ones below. Among them are power at every corner (3.80 mW at ff_hot, 3.6 V and 85 C), the model against the transistors (fo within 0.27 % at codes 0, 17 and 31, Q within 0.16 %, LP DC gain within 0.001 dB, settling from the hold release within 0.42 % and RDY_L within 1 ns), the LP offset from the offset bench's 30 samples (23.5 mV at most, limit 50 mV), the rejection of VDD at LP at 1 kHz (58.1 dB at ss_cold, limit 45 dB), the CFOA's alpha (0.988 or more), k (1.667 to 1.669) and beta (0.914 or more), the biquad loop's gain margin (18.0 dB), both follower_trim loops (78.2 degrees and 25.2 dB at worst), RDY after every bias line (83 ns or more, at ff_hot and 3.0 V), the supply 10 us after VDDL is lost while enabled (0.098 uA, held), wake settling at ss_cold and 85 C after 40 us powered down (2.87 us, row wake_slow_hot), at hold counts 1 and 15 (2.80 us) and with VDD ramping 2 us after en (2.63 us), and the sequencer's register-to-register slack (38.14 ns setup, 0.127 ns hold), rst_n recovery and removal (30.65 and 0.305 ns), KLayout DRC markers on the routed block (0) and unknown flops after reset (0).

Four rows are not met and stand in signoff/pending with their best figures: the stretch row lp_offset (11.3 mV sigma against 5 mV), lp_offset_systematic (3.29 mV at ff_wcs against 3 mV, which A1's Z-W offset in the drawn CFOA leaves), ap_flatness (0.58 dB against 0.5 dB, a spread that the CFOAs' delay gives as fo moves over the passive corners) and psrr_lp_1m (29.4 to 34.0 dB against 35 dB, from paths inside the drawn CFOA). The rejection at 25 MHz is about 20 dB against an aim of 30 dB. The design notes on the systematic LP offset, the all-pass magnitude and supply rejection give the causes and the recorded attempts.

Some figures come from other runs, each named. The shortest bench of each block (cfoa, startup, trim_loop, powerdown, vddl_loss, biquad_ac, loop, trim_step and wake) ran at the eight crossings of the supply, temperature and passive ranges in `make crossings` at commit a5b7346 (Block benches at the crossings), and 66 of the 72 runs met every row. The wake-up with the default hold count met 3 us at every crossing, 2.87 us at worst at ss with wcs passives, 3.0 V and 85 C. Two settings miss there and stand in signoff/pending: 15 hold clocks took 3.11 us at that crossing and 3.05 us at ff with wcs passives, 3.0 V and 85 C, and a wake-up with VDD ramping 2 us after en took 3.10 us from VDD at the first. The other misses are lp_offset_systematic at the four crossings at -40 C (3.29 to 3.58 mV), a row already pending. `make trim_sweep` at commit e99a317 found fo monotonic in the code at tt, ss_cold and ff_hot, with steps of 1.33 to 2.28 % (fo trim code ladder).

The response of the four outputs from the same run is shown below at tt and at the two corners where LP fo is lowest and highest, in the notch mode.

![copquad response at tt and at the fo extremes](doc/plots/datasheet_response.png)

The all-pass mode from the same run is shown below at tt and at the corners of the lowest and highest ripple.

![copquad all-pass mode](doc/plots/datasheet_allpass.png)

## 3. Files

The sources are listed in the table below.

| Path | Contents |
|---|---|
| xschem/cfoa.sch, xschem/cfoa.sym | the CFOA schematic, drawn with wires, and its symbol |
| spice/ | bias_gen, follower_trim, level_shifter, trim_array, vddl_detector, wake_switch and the biquad netlist copquad |
| spice/wireloads.txt | estimated wire and well loads added to each leaf cell |
| rtl/copquad_seq.sv | the wake sequencer |
| flow/ | the sequencer's stock ORFS flow (config.mk, constraint.sdc, run.sh), run as the flow bench |
| model/ | the real-number model of the biquad and its wake-up, and its testbench (tones, wake-up, spectrum) |
| tb/ | the sequencer's self-checking wake bench around the model and its reset test, run by scripts/logic.py (`make logic`) |
| benches/ | ngspice testbenches, one for each bench of the sign-off, and the harness with the trim code that they share |
| scripts/ | measurement scripts run after the benches, with their tests in tests/ |
| scripts/trim_search.py | the fo trim search at a corner, bisection at 27 C as at test, then the searched code over temperature (bench trim_search) |
| scripts/model_bench.py | the model's parameters from block benches at a corner, and the model against the transistors (bench model) |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| layout/cfoa/ | the CFOA layout in Magic Tcl, its GDS and well-list driver, and its extraction configuration |
| layout/isonmos/ | one isolated-well sg13_hv_nmos, drawn, extracted and matched |
| scripts/fingers.py | merges the parallel fingers of Magic's CFOA netlist |
| scripts/isolwells.py | adds the isolated p-well and follower n-well junctions that Magic does not extract |
| scripts/layout_rules.py | LU.b tap distance, NBulay ring ties to VDD and wide-metal spacing on a GDS (`make rules`) |
| doc/ | the datasheet, the design review record, the records of the crossings and of the model, and the design notes |

## 4. Use

The project needs the machine's ngspice 45, xschem, Icarus Verilog 13, Verilator 5, Magic, netgen, KLayout, the OpenROAD flow scripts under $FLOW_HOME with Yosys and OpenROAD, the IHP SG13G2 kit under $PDK_ROOT and the `signoff` command, which is the project's sign-off tool. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on signoff/pending.

The main job builds the netlists, the sequencer and the drawn CFOA with its extracted view, and runs the typical-corner filter response with its plot (build/plots/biquad_ac_tt.png):

    make main

The tests build everything from source, including the CFOA layout, run the measurement-script tests, the isolated-NMOS match and the layout rules, and run `signoff run` whole on signoff/cfoa.toml and signoff/copquad.toml:

    make test

Both targets first install the Debian packages that they use (python3-numpy, python3-matplotlib, python3-pytest and klayout for its Python module), each only where it is missing, and work with an empty HOME. .ci/run installs them too and calls `make test`.

The targets below run outside CI and write records that are committed.

| Target | Writes | Time on 8 cores |
|---|---|---|
| `make crossings` | the shortest bench of each block at the crossings of the supply, temperature and passive ranges (doc/crossings.rst) | about 20 minutes |
| `make trim_sweep` | LP fo at all 32 trim codes at tt, ss_cold and ff_hot, with the steps and their monotonicity (doc/trim_sweep.rst and its plot) | about 2 minutes |
| `make records` | the model's LP response, spectrum and wake-up over hold counts at each corner (doc/records.rst and its plots) | about 5 minutes |
| `make offset_budget` | the LP offset sigma by device (the note on the LP offset budget) | about 10 minutes |
| `make datasheet_plots`, `make datasheet_table` | the datasheet's curves and characteristics table from a sign-off run | under a minute |
| `make plots` | the schematic and layout plots in doc/plots | under a minute |
