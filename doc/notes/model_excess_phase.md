# Model fo without the CFOA phase lag

## Cause

The first form of the model carried only the loaded gains alpha, k and beta at 10 kHz, Rx, Rw and the kit's R and C at the corner, as the biquad's equations in the architecture give them. Evaluated at tt it put fo at 0.994 MHz and Q at 0.775 against 0.956 MHz and 0.819 from biquad_ac, 4.0 % and 5.4 % off. The row model_fo allows 3 %.

## Analysis

A nodal solution of the four CFOAs with the measured Z-node capacitance (0.167 pF of device, 40 fF of wire) and Z-node resistance (2.6 MOhm) moved fo only to 0.978 MHz. The cfoa testbench's four runs repeated from 10 kHz to 3 MHz then showed flat magnitudes but phases that fall linearly with frequency, at 0.91 MHz -0.40 degrees for alpha, -1.44 degrees for k and -0.66 degrees for beta. These are delays of 1.2, 4.4 and 2.0 ns, about 8 degrees round the loop at fo. With them as delays the nodal solution gave 0.954 MHz and Q 0.821.

## Fix

benches/model_cfoa.sp measures the phase of each path at 1 MHz and the Z-node admittance, and the model carries each CFOA's lag as a first-order section of the summed delays (k and beta for a summer, alpha, k and beta for an integrator). The model bench then gave fo within 0.37 to 0.51 % and Q within 0.11 to 0.50 % of the transistors at tt, ss_cold, ff_hot, ss_bcs and ff_wcs (runs under build/runs/model_CORNER of `signoff sim signoff/copquad.toml model`).

The lags were later replaced by a delay for each position, composed from block benches (note on the model's Q after the Z-node fix).
