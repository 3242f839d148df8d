# Copquad

Copquad is a continuous-time universal biquad of four current-feedback op-amps (CFOAs) for IHP SG13G2. It is the anti-aliasing filter in front of the ADC of a duty-cycled sensor readout. It low-passes at about 1 MHz with a Q of 0.82, runs from one 3.0 to 3.6 V supply with every signal referred to the mid-rail VMID, and settles within 3 us of enable. LP, BP, HP and notch outputs are brought out.

## 1. Block diagram

```
                 r1           +-------------- r2 (LP) -----------------+
   VIN ----------/\/\--+      |  +----------- rq (BP) ------------+    |
                       |      |  |                                |    |
                     X1|<-----+--+                                |    |
          VMID --- Y1 [A1 summer] Z1--r3--VMID                    |    |
                           W1 = HP ---> Y2 [A2 integrator] W2 = BP +--> Y3 [A3 integrator] W3 = LP --+--> 1 pF
                                        X2--R1--VMID               X3--R2--VMID                  |
                                        Z2--C1--VMID               Z3--C2--VMID                  |
                                        +--wake switch-- VMID      +--wake switch-- VMID         |
          HP --r4--+                                                                             |
          LP --r5--+--> X4 [A4 notch summer] Y4 = VMID, Z4--r6--VMID, W4 = NOTCH                  |

   bias_gen (constant-gm, start-up, EN, RDY) --> follower_trim (replica servo) --> A1..A4
   copquad_seq (1.2 V, outside the cell) --> EN_L, HOLD_L --> level shifters --> bias EN, wake switches
```

Each CFOA has a class-AB Y-X follower, low-voltage cascode mirrors with a 5/3 ratio into Z, and an identical Z-W follower. Every follower NMOS sits in a source-tied isolated p-well and every follower PMOS in its own n-well. The bias is a constant-gm beta multiplier on rppd, so the follower transconductances track the rppd filter resistors. The follower_trim cell nulls the N/P offset of the followers, which the biquad would otherwise raise six times at LP.

## 2. Results

The table gives the figures of the sign-off run named in its last column, all on schematic netlists with estimated wire loads. Rows not met stand in signoff/pending.

RESULTS_TABLE

## 3. Files

The sources are listed in the table below.

| Path | Contents |
|---|---|
| xschem/cfoa.sch, xschem/cfoa_sch.py | the CFOA schematic and the script that types it out |
| spice/ | bias_gen, follower_trim, level_shifter, wake_switch and the biquad netlist copquad |
| spice/wireloads.txt | estimated wire and well loads added to each leaf cell |
| rtl/copquad_seq.sv | the wake sequencer |
| benches/ | ngspice testbenches, one for each bench of the sign-off |
| scripts/ | measurement scripts run after the benches, with their tests in tests/ |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| layout/isonmos/ | one isolated-well sg13_hv_nmos, drawn, extracted and matched |
| doc/ | the design review record and design notes |

## 4. Use

The project needs the machine's ngspice 45, xschem, Icarus Verilog 13, Magic, netgen, the IHP SG13G2 kit under $PDK_ROOT and the `signoff` command, which is the project's sign-off tool. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on signoff/pending.

The main job builds the netlists and the sequencer and runs the typical-corner filter response with its plot (build/plots/biquad_ac_tt.png):

    make main

The tests build everything from source, run the measurement-script tests and the isolated-NMOS match, and run `signoff run` whole on signoff/copquad.toml:

    make test

.ci/run installs the Debian packages that these use (make, python3-pytest, python3-numpy, python3-matplotlib) and calls `make test`.
