# Model wake against a moving VMID

## Cause

After the balanced notch summer and the all-pass mode, `signoff sim signoff/copquad.toml model --corner ff_hot` read a wake error of 23 % (row model_wake, at most 2 %), while fo, Q and the LP DC gain agreed within 0.1 %. The model settled from the release in 0.83 us and the circuit in 1.08 us. Both waveforms agreed within 1.3 mV, but the circuit's second peak reached 3.22 mV and crossed the 3 mV band, while the model's stopped at 2.98 mV.

The circuit's ringing was 5 % larger relative to its step (undershoot 10.6 % against 10.1 %). A release 4 us later gave the same ringing, so the bias was settled, and a step of 0.1 V gave the same ratios, so the difference was linear. The circuit's wake run took VMID from the harness, through 50 ohm. The cell's return currents move VMID by about 3 mV as LP settles (VIN - VMID fell from 298.8 mV before the release to 295.8 mV after it), and LP is read against that moving VMID. The model takes VMID as ideal and draws no current from it.

## Fix

benches/model_wake.sp holds VMID with an ideal source, as the model takes it. With the ideal source the circuit rang by 10.2 % and 1.02 %, against 10.1 % and 1.01 % in the model, and settled in 0.829 us against the model's 0.832 us at ff_hot (scratch run on the deck of the bench at that corner). The biquad_ac comparisons keep the harness, because every response there is taken over v(vin, vmid).
