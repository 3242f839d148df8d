# Z mirror headroom at ss_cold

## Cause

The follower's N output device drains into the diode of the P mirror, so at X = VMID + 0.35 V it keeps only VDD - Vsg(mirror) - X. With the mirror input at 20 um by 2 um, a DC sweep of the CFOA at ss, 3.0 V and -40 C showed the X-Y gain falling from 0.89 at VMID to 0.53 at 1.85 V. An N mirror input of 6 um by 2 um failed the same way at the low end (0.60 at 1.15 V).

## Fix

The P mirror input is 60 um and the N mirror input 15 um, both 2 um long, with their 5/3 copies to match. The loaded X-Y gain then stayed within 3 % of its centre value over VMID +- 0.35 V at ss_cold. A wider mirror raises its noise current, which the noise bench holds.
