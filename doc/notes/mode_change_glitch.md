# Mode change: LP kicked through the changeover gates

## Cause

The first mode_gates drove its gates from the AP shifter through two plain inverters, so AP and APB switched within about 1 ns of each other. The ap_toggle bench then read LP up to 3.8 mV away from a copy that stayed in the notch mode (``signoff sim`` of ap_toggle at tt and ss_cold, limit 3 mV), as a bipolar pulse of about 20 ns at each edge. The gate charge of the changeovers lands on the resistor ends, and LP sees r5's end through r5 and the other ends through the loop.

With both gates of a changeover ramping together, every gate passes mid-swing at the same time with VMID on both sides, so each resistor end floats for a few nanoseconds. That raised the kick to 10.3 mV at ss_cold.

## Fix

The driver ramps AP over about 50 ns (long-channel last stages) and APB only after AP. Into the all-pass mode both NMOS of each changeover are then on together for a while, and on the way back both PMOS, so every resistor end is joined to its new node before it leaves the old one. With 2 um channels the kick was 1.7 to 3.4 mV over the corners (worst ff_wcs), and with 6 um channels 1.1 to 1.8 mV at every corner, with NOTCH settled within 3 mV in 120 to 175 ns.

# Mode change: LP kicked with LP near its peak

## Cause

The toggle bench first changed the mode at 10 us and 14 us, with the 100 kHz input near VMID at the first edge, and read 1.1 to 2.0 mV. Moved to 6 us and 9 us it read 4.46 mV at ss_cold (`signoff sim` of ap_toggle at every corner), and a sweep of the first edge over one period of the input at ss_cold read 1.4 to 10.2 mV, the largest with LP 285 mV above VMID at the edge into the all-pass mode. The kick grew with LP's distance from VMID, so one edge at one phase had measured only part of it.

Probes in copy T showed r5's end R5E rising by 210 mV for about 5 ns, 45 to 50 ns after the edge: APB, taken from AP through a stage no slower than AP's own, began to fall when AP crossed mid-swing, and at ss_cold, 3.0 V and -40 C the NMOS into the dummy (gate AP at 2.4 V, source near VMID at 1.5 V) was not yet on when the NMOS into X4 let go. R5E then floated toward LP through r5, and LP, with about 800 ohm of output impedance at that speed, moved by 10 mV.

## Fix

Three attempts at ss_cold with the first edge at 7.25 us, where the kick was largest:

| Attempt | Kick at ss_cold |
|---|---|
| 5 pF on VBN, VBP, VBNC and VBPC of copy T (ideal capacitors, scratch) | 10.2 mV, unchanged: the shared bias lines are not the path |
| AP driven fast (2 ns edges, short channels), APB as before | 4.2 to 4.5 mV at every phase: the gates' charge on AP's edge |
| AP as before, APB's stage with 20 um channels, about three times slower | 0.6 to 1.2 mV at three phases |

mode_gates keeps the third, with 10 um channels at half the width instead of 20 um ones. 20 um lies outside the kit's valid range for the HV MOS models (0.45 or 0.40 to 10 um), and with it the operating point of biquad_modes failed at ss_bcs and -40 C in the CI run of commit ccfeda7 ("Transient op failed, timestep too small", every node NaN); with 10 um it converged there. AP's gates are fully on before APB's start to let go, in both directions. The bench now changes the mode eight times, 1.25 us apart from 5 us, so that the edges fall at eight phases of the input 45 degrees apart, four each way. With it `signoff sim` of ap_toggle at every corner read an LP kick of 1.41 (ss_cold) to 1.94 mV (ff_hot), and NOTCH settled within 3 mV in 302 (ff_wcs) to 424 ns (ss_bcs), slower than before because the old path now lets go later.
