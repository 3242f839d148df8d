# Mode change: LP kicked through the changeover gates

## Cause

The first mode_gates drove its gates from the AP shifter through two plain inverters, so AP and APB switched within about 1 ns of each other. The ap_toggle bench then read LP up to 3.8 mV away from a copy that stayed in the notch mode (``signoff sim`` of ap_toggle at tt and ss_cold, limit 3 mV), as a bipolar pulse of about 20 ns at each edge. The gate charge of the changeovers lands on the resistor ends, and LP sees r5's end through r5 and the other ends through the loop.

With both gates of a changeover ramping together, every gate passes mid-swing at the same time with VMID on both sides, so each resistor end floats for a few nanoseconds. That raised the kick to 10.3 mV at ss_cold.

## Fix

The driver ramps AP over about 50 ns (long-channel last stages) and APB only after AP. Into the all-pass mode both NMOS of each changeover are then on together for a while, and on the way back both PMOS, so every resistor end is joined to its new node before it leaves the old one. With 2 um channels the kick was 1.7 to 3.4 mV over the corners (worst ff_wcs), and with 6 um channels 1.1 to 1.8 mV at every corner, with NOTCH settled within 3 mV in 120 to 175 ns.
