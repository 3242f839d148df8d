# Model wake settling from the release

## Cause

Timed from each one's own HOLD_L release, the model's LP settled 13 to 16 ns after the transistors' (1.2 to 2.0 %) once fo and Q agreed. While held, the Z current of each integrator crosses the wake switch, about 660 ohm at tt, so Z2 sat 13 mV off VMID with VIN 0.3 V above it. The capacitor therefore starts from that drop on release, which puts the circuit about Ron C = 7 ns ahead in each integrator. The model held both Z nodes at exactly VMID.

## Fix

benches/model_passives.sp measures a wake switch turned on at VMID, and the held model leaks each Z node through that resistance in parallel with the Z-node resistance, so its state is continuous across the release. The wake error from the release then read 0.66 to 1.03 % at tt, ss_cold, ff_hot, ss_bcs and ff_wcs (runs build/runs/model_CORNER_521cd37 at commit 521cd37). What is left is mostly the 50 ohm of the harness on VIN and VMID, which makes the circuit's step 0.7 % smaller, and the 3 ns that HOLD_L takes through its inverter and level shifter.
