# Drawn CFOA

## 1. Floorplan

The CFOA is drawn by layout/cfoa/cfoa.tcl in Magic with the kit's sg13_hv generators, each unit inside its own guard ring, and is flattened into one cell of 83.5 x 106.3 um (8871.8 um²). Its rows run from VDD at the top to VSS at the bottom, as listed in the table below.

| Row | Devices, left to right |
|---|---|
| P mirror | MP1S, MP5S, dummy, 8 units of MPM1 and MPM2, dummy |
| P cascode | dummy, 8 units of MPC1 and MPC2, dummy |
| X follower PMOS | MP1 half, MP4, MP1 half |
| W follower PMOS, upper | MP5 half, MP8 half |
| W follower PMOS, lower | MP8 half, MP5 half |
| X follower NMOS | MN2 half, MN3, MN2 half |
| W follower NMOS | MN6 half, MN7, MN6 half |
| N cascode | dummy, 8 units of MNC1 and MNC2, dummy |
| N mirror | MN2S, MN6S, dummy, 8 units of MNM1 and MNM2, dummy |

Each row has its own Metal2 tracks, one for each net, which run to Metal3 trunks on the left and right of the rows. Gates reach their tracks through Metal3 stubs. The ports are labelled on Metal3 at the top of the trunks. Substrate tie strips lie below the P cascode row and below each of the two follower PMOS groups.

doc/plots/cfoa_layout.png is written by `make plots` (scripts/layout_png.py, KLayout's view with the kit's layer properties).

## 2. Matching

Every matched group is placed along one row, or crossed over two rows, as the table below shows.

| Group | Placement |
|---|---|
| MPM1 (3 units) and MPM2 (5 units) | interleaved B A B B A B A B, A for MPM1, with a dummy at each end |
| MPC1 and MPC2 | the same order, each unit below its mirror unit, dummies at both ends |
| MNC1, MNC2 and MNM1, MNM2 | the same order in both N rows, dummies at both ends |
| MP1 and MP4 | common centroid in one row, MP1 split into two halves of 5 fingers |
| MN2 and MN3 | common centroid in one row, MN2 split into two halves of 2 fingers |
| MN6 and MN7 | common centroid in one row, MN6 split into two halves of 2 fingers |
| MP5 and MP8 | crossed over two rows, each split into two halves |

Three units and five cannot share a centroid in one row of eight. The interleave puts the MPM1 units at positions 1, 4 and 6 and the MPM2 units at 0, 2, 3, 5 and 7, so the two centroids lie 0.27 of a unit pitch apart (1.5 um in the P rows, 0.9 um in the N rows). A first-order gradient along the row therefore moves the 5/3 ratio far less than a side-by-side placement would. Each end dummy has its gate on the row's rail and its diffusion on the same rail, so it is off and unconnected to the signal nets.

## 3. Wells

The P mirror and cascode rows abut and share one n-well on VDD. The N mirror and cascode rows sit on the substrate inside their guard rings on VSS. Every follower PMOS half has an n-well of its own, tied to its source by a Metal1 strap from its first source column to its guard ring (A1 for MP1, X for MP4, A2 for MP5, W for MP8). Every follower NMOS half sits in an isolated p-well of its own: an NBulay box under a thick-oxide n-well ring, whose taps are on VDD, with the p-well tied to the device's source in the same way (B1 for MN2, X for MN3, B2 for MN6, W for MN7). The rings stand 0.8 um apart, because abutted rings would form an n-well wide enough for the kit's deck to grow NBulay under it. The kit's ring generator leaves its top and bottom taps too narrow for TGO.f, so cfoa.tcl widens both taps and the ring by 0.06 um.

## 4. Junctions added to the extracted view

Magic's IHP technology extracts each isolated p-well as a net of its own, but no isolbox device and no well junction capacitance. Its technology gives no n-well capacitance either. These junctions sit on signal nets (X, W, B1, B2, A1, A2), so scripts/isolwells.py adds them as capacitors to Magic's netlist, from the well lists that the layout driver writes and the kit's isolbox model at tt and 27 C. The kit has no model of a plain n-well, so the follower n-wells take the isolbox's outer junction at VDD/2. The values in the table below come from `make layout` on the current drawing.

| Well | Size | Capacitance |
|---|---|---|
| isolated p-well of each MN2 and MN6 half (B1, B2) | 8.79 x 11.19 um | 47.6 fF to VDD, 17.0 fF VDD to VSS |
| isolated p-well of MN3 (X) | 14.31 x 11.19 um | 83.2 fF to VDD, 21.8 fF VDD to VSS |
| isolated p-well of MN7 (W) | 33.63 x 11.19 um | 207.8 fF to VDD, 38.7 fF VDD to VSS |
| n-well of each MP1 and MP5 half (A1, A2) | 9.46 x 11.22 um | 20.9 fF to VSS |
| n-well of MP4 (X) | 23.26 x 11.22 um | 35.4 fF to VSS |
| n-well of each MP8 half (W) | 37.06 x 11.22 um | 49.9 fF to VSS |

An extracted view may hold no diode, so the leakage of the same junctions is carried by the subcircuit cfoa_wells, which the powerdown testbench places once for each CFOA. Each p-well there is taken to VSS and each n-well to VDD, which bounds the leakage from above.

Before the junctions are added, scripts/fingers.py merges the parallel fingers of Magic's netlist into one device each (the note on the operating point lost with the extracted CFOA). The simulated view holds the schematic's 20 devices, one PMOS and one NMOS device of shorted dummies, 152 wiring capacitors (1168 fF) and the junctions above.

## 5. Checks

`signoff run signoff/cfoa.toml` at commit 1bc4341 ended SIGNOFF PASS. Its results are listed below.

| Check | Result |
|---|---|
| drc | no violation in the kit's KLayout deck (density and antenna rules not run) |
| lvs | 20 devices and 10 ports match, and the simulated view matches the schematic too |
| pex | 1997 fF in the simulated view, 1168 fF of wiring and the rest junctions |
| spec, x_gain_spread | 0.0116 at ss_cold, 0.0049 at tt, 0.0031 at ff_hot, against at most 0.02 |
| faults | MN7's p-well strapped to VDD is caught by lvs (port W lacks a body, VDD has one more) |

`make rules` found no LU.b violation (N+ diffusion farther than 20 um from a P+ tie of its own substrate or isolated well) and no wide-metal spacing violation on Metal1 to Metal5 and TopMetal2.

## 6. Biquad rows with the extracted CFOA

Each bench of signoff/copquad.toml below was run alone at its worst corner with `signoff sim --samples 0` at commit 1bc4341, once on the extracted CFOA in all four positions and once with `--schematic`. The table lists the figures. biquad_ac and the mismatch rows were not run here.

| Row | Limit | Corner | Schematic | Extracted |
|---|---|---|---|---|
| cfoa_alpha | at least 0.98 | tt, ss_cold, ff_hot | 0.9891, 0.9879, 0.9896 | 0.9891, 0.9879, 0.9896 |
| cfoa_beta | at least 0.85 | tt, ss_cold, ff_hot | 0.9199, 0.9227, 0.9190 | 0.9199, 0.9227, 0.9190 |
| cfoa_k | 1.58 to 1.75 | tt, ss_cold, ff_hot | 1.6676, 1.6675, 1.6677 | 1.6676, 1.6675, 1.6677 |
| cfoa_gain_spread | at most 0.02 | tt, ss_cold, ff_hot | 0.0049, 0.0116, 0.0031 | 0.0049, 0.0116, 0.0031 |
| cfoa_sink_headroom | at least 200 mV | tt, ss_cold, ff_hot | 618, 359, 868 mV | 618, 359, 868 mV |
| cfoa_source_headroom | at least 200 mV | tt, ss_cold, ff_hot | 610, 383, 832 mV | 610, 383, 832 mV |
| lp_thd | at most -46 dBc | ss_cold | -91.2 dBc | -91.1 dBc |
| lp_noise | at most 250 uVrms | tt, 85 C | 228.7 uVrms | 228.7 uVrms |
| rppd_thermal_noise | at least 20 uVrms | tt, 85 C | 58.5 uVrms | 58.4 uVrms |
| power | at most 4 mW | tt | 2.559 mW | 2.559 mW |
| power (figure only) | | ff_hot | 3.727 mW | 3.727 mW |
| powerdown_current | at most 2 uA | ff_hot | 0.0031 uA | 0.0036 uA |
| powerdown_novddl | at most 2 uA | ff_hot | 0.038 uA | 0.012 uA |
| powerdown_held | at least 1 | ff_hot, 4 cases | 1 | 1 |
| loop_stability | at least 45 deg | ff_hot | 51.3 deg | 49.9 deg |
| loop_gain_margin | at least 10 dB | ff_hot | 22.5 dB | 20.7 dB |
| trim_phase_margin | at least 45 deg | ff_hot | 84.2 deg | 84.3 deg |
| trim_gain_margin | at least 10 dB | ff_hot | 23.5 dB | 23.8 dB |
| LP offset, nominal (figure only) | | tt | 13.4 mV | 13.4 mV |
| wake_settle | at most 3 us | ss_cold | 2.39 us (results run) | 2.38 us |
| wake_hold_counts | at most 3 us | ss_cold, 1 and 15 | | 2.10, 2.66 us |
| wake_vdd_after_en | at most 3 us | ss_cold | | 2.13 us |
| wake_sequence, both cases | at least 1 | ss_cold | | 1, 1 |

The CFOA bench is a DC bench, so its rows do not move. The wiring and junction capacitance costs the biquad loop 1.3 degrees of phase margin at ff_hot. The schematic wake figure comes from the clean-clone results run of 2026-12-24, since the wake bench was not run again on the schematic.
