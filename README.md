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

The figures below come from `.ci/run` on a clean clone of commit 9b7b70c (2026-12-24), whose `make test` ran `signoff run signoff/cfoa.toml` and `signoff run signoff/copquad.toml`, each to SIGNOFF PASS. In the biquad the CFOA is the drawn one in all four positions, in Magic's extraction with capacitance only, its parallel fingers merged and the junctions of its wells added. The other cells are schematic netlists with estimated wire loads. Every row runs at the default trim code 17 unless it searches or names a code. The worst value over the row's corners (tt, ss_cold, ff_hot and the project's ss_bcs and ff_wcs), temperatures or samples is given.

| Row | Limit | Worst figure | Where | View |
|---|---|---|---|---|
| main_typical, LP fo | 0.90 to 1.10 MHz | 0.955 MHz | tt | extracted CFOA |
| lp_fo, LP fo | 0.75 to 1.25 MHz | 0.768 to 1.218 MHz | ss_cold 85 C, ff_hot -40 C | extracted CFOA |
| bp_q, Q at BP | 0.70 to 0.95 | 0.799 to 0.835 | ff_wcs -40 C, ss_bcs 85 C | extracted CFOA |
| bp_q_mismatch | 0.70 to 0.95 | 0.805 to 0.832 | tt, 10 samples | extracted CFOA |
| wake_settle, enable to LP within 1 % | 3 us | 2.56 us | ff_wcs | extracted CFOA |
| lp_thd, 100 kHz, 0.6 Vpp | -46 dBc | -89.8 dBc | ss_cold | extracted CFOA |
| lp_thd_mismatch | -46 dBc | -95.9 dBc | tt, 10 samples | extracted CFOA |
| lp_noise, 1 kHz to 2 MHz | 250 uVrms | 227.5 uVrms | tt, 85 C | extracted CFOA |
| power | 4 mW | 2.69 mW | tt | extracted CFOA |
| powerdown_current | 2 uA | 0.098 uA | ff_hot | extracted CFOA, well leakage added |
| loop_stability, phase margin | 45 deg | 50.3 deg | ff_hot | extracted CFOA |
| bias_startup | 1 us | 0.70 us | ss_bcs | schematic bias_gen, extracted CFOA loads |
| lp_dc_gain (stretch) | +-0.2 dB | 0.030 dB | ss_bcs | extracted CFOA |
| lp_offset (stretch), sigma | 5 mV | 13.1 mV, not met | tt, 30 samples | extracted CFOA |
| x_gain_spread (signoff/cfoa.toml) | 0.02 | 0.012 | ss_cold | drawn CFOA alone, LVS clean, DRC clean with the kit's deck without density and antenna rules |
| model_fo, model fo against the transistors | 3 % | 0.029 % | ss_bcs | model against extracted CFOA |
| logic_bench, sequencer bench failures | 0 | 0 | RTL, with the model | model and RTL |
| logic_reset, unknown outputs after reset | 0 | 0 | RTL, Icarus | RTL |
| flow_setup, flow_hold, worst slack with 5 % derate | 0 ns | 30.65 ns, 0.127 ns | slow, fast Liberty | routed sequencer |
| flow_violations, flow_derate | 0, 5 % | 0, 5 % | stock ORFS flow | routed sequencer |

The trim rows of signoff/copquad.toml were met at every corner in the same run. The trim search put fo at 0.9997 to 1.0059 MHz at 27 C (limit 0.985 to 1.015 MHz) with codes 4 to 28 (limit 2 to 29), and the searched code held fo within 0.975 to 1.036 MHz from -40 to 85 C (limit 0.95 to 1.05 MHz), Q within 0.800 to 0.842 and the noise at 85 C at 244.4 uVrms at worst (ss_cold, limit 250 uVrms). The step from code 15 to 16 was 1.75 to 1.76 %. The row trim_switch_tau, added after that run, holds the MSB switch's Ron C under 1 ns, and `signoff sim` of trim_step at every corner at commit 0b5b4e7 gave 0.82 ns at worst (ss_bcs).

The project's other rows were met in the same run. Among them are power at every corner (3.92 mW at ff_hot, 3.6 V and 85 C), the model against the transistors (fo within 0.14 % at codes 0, 17 and 31, Q within 0.16 %, LP DC gain within 0.001 dB, settling from the hold release within 0.96 % and RDY_L within 0.9 ns), the LP offset (9.8 to 13.9 mV at every corner), the notch at 0.948 to 0.974 fo and 21.6 to 25.3 dB deep, the HP gain at five times fo (2.11 to 2.30 dB), the CFOA's alpha (0.988 or more), k (1.667 to 1.669) and beta (0.916 or more), the biquad loop's gain margin (20.7 dB), both follower_trim loops (83.1 degrees and 23.8 dB at worst), RDY after every bias line (63 ns or more, at ff_hot and 3.0 V), the supply 10 us after VDDL is lost while enabled (0.076 uA, held), the rejection of VDD at LP at 1 kHz (38.3 dB at ss_bcs), wake settling at hold counts 1 and 15 (2.77 us) and with VDD ramping 2 us after en (2.60 us), and the sequencer's register-to-register slack (38.14 ns setup, 0.127 ns hold), rst_n recovery and removal (30.65 and 0.305 ns), KLayout DRC markers on the routed block (0) and unknown flops after reset (0).

Some figures come from other runs, each named. The shortest bench of each block (cfoa, startup, trim_loop, powerdown, vddl_loss, biquad_ac, loop, trim_step and wake) met every row at the eight crossings of the supply, temperature and passive ranges in `make crossings` at commit 132eb04 (Block benches at the crossings), before the off trim segments were shorted. `make trim_sweep` at commit e99a317 found fo monotonic in the code at tt, ss_cold and ff_hot, with steps of 1.33 to 2.28 % (fo trim code ladder).

The response of the four outputs from the same run is shown below at tt and at the two corners where LP fo is lowest and highest.

![copquad response at tt and at the fo extremes](doc/plots/datasheet_response.png)

The NOTCH passband sits about 2 dB above unity. The 5/3 mirror, sized to restore the summer gain of A1 with r1, r2 and rq at X1, also acts in A4, whose X4 sees only r4 and r5 and so loses less to Rx. HP reads about 2 dB at five times fo (row hp_gain). The specification sets no limit on either.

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
