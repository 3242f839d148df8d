# Model Q after the Z-node fix

## Cause

With the Z-node resistance measured right (note on the model's LP DC gain), the integrators lost the 0.38 uS of false conductance that had damped them at fo. The model's Q then read 0.6 to 1.07 % above the transistors' and its fo 0.5 to 0.7 % below, against rows of 1 %. The old agreement had come from that loss cancelling the errors below.

Each CFOA had carried the delays of its three paths, measured in the A3 position with Y driven, Z held by a source and a 1 pF load, as one first-order lag, and every position took the same ones. The biquad's node voltages from 0.3 to 4 MHz, set against the model's block equations, showed three differences at tt.

| Position | Model | Transistors | Reason |
|---|---|---|---|
| A1 summer | 6.4 ns | 11.1 ns | with X fed a current the X-Z delay is 6.3 ns, not 4.4 ns, and Z1 has a pole on r3 of 3.0 ns |
| A2 integrator | 7.6 ns | 5.9 ns | the current into the 51 fF on X2 (the rppd end and the wire) leads by 1.2 ns, and BP drives 0.1 pF, not 1 pF |
| A3 integrator | 7.6 ns | 6.4 ns | the same lead on X3 |

Near fo each position behaved as a pure delay, its gain flat to 0.1 %, while a first-order lag of the same phase loses 0.3 % of gain by 1.6 MHz, which narrows the BP band.

## Fix

The model bench composes a delay for each position from block benches at the corner: the X-Z delay in both drives, the Y input capacitance and a second W delay at 0.1 pF from benches/model_cfoa.sp, the rppd end capacitances and the wake switch from benches/model_passives.sp, and the wire loads of copquad.spice. The model carries each delay in a delay line of 1 ns steps with linear interpolation. The model bench then gave fo within 0.02 to 0.05 % and Q within 0.03 to 0.17 % at tt, ss_cold, ff_hot, ss_bcs and ff_wcs (runs build/runs/model_CORNER_521cd37 at commit 521cd37).
