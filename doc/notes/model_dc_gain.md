# Model LP DC gain

## Cause

The model's LP DC gain read 1.1 % below the transistors' at every corner (-0.068 dB against +0.027 dB at tt). Two faults added up.

The larger, 0.8 %, came from the Z-node resistance. benches/model_cfoa.sp fed VMID through 50 ohm, as the harness does, but drove Y and Z from sources against ground. When Z moved, the W load current of r2 and r5 returned through those 50 ohm and moved VMID by about 6 mV per volt, so the X resistor to VMID carried a current that the mirror copied back into Z. The bench read this as a Z-node resistance of 2.64 MOhm. With it each integrator's DC gain was about 150, and the BP feedback through rq held LP 0.8 % short of r2/r1. In the biquad every reference moves with VMID, and a DC sweep there gave an integrator gain of about 3400. The same bench with an ideal VMID gave 61 MOhm at 1 MHz and 59 MOhm at 10 kHz.

The other 0.3 % came from the equations. They took every X node as a virtual ground. X4 sits behind Rx of A4 and follows LP through r5 (-0.106 V per volt at DC at tt), so r4 draws a current from HP, and Rw of A1 passes its share to HP. The loop moves Z1 by about 4 mV per volt to make up for it, and that Z1 current shifts the balance at X1, which raises the gain to 1.0031.

## Fix

benches/model_cfoa.sp takes VMID from an ideal source. The model works out X1 and X4 from the signals summed there, and each output adds the share Rw/(Rload + Rw) of the X node that its load resistor returns to (r4 to X4 for HP, rq to X1 for BP, r2 and r5 to X1 and X4 for LP). The model bench then gave an LP DC gain within 0.0005 to 0.0010 dB of the transistors' at tt, ss_cold, ff_hot, ss_bcs and ff_wcs (runs build/runs/model_CORNER_521cd37 of `signoff sim signoff/copquad.toml model` at commit 521cd37), which row model_lp_dc now holds within 0.05 dB.
