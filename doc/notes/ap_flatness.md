# All-pass magnitude: ripple that follows fo

## Cause

In the all-pass mode NOTCH is -(r6/r7) VIN - (r6/r8) BP. Its magnitude stays flat only while BP keeps the phase of the ideal band-pass. The loop's CFOAs add a delay that is fixed in time, so BP's phase error at a given multiple of fo grows with fo, which the passive corners move from 0.76 to 1.22 MHz. Against an ideal band-pass of the same fo and Q, BP lagged by 0 degrees at ff_wcs and -40 C and by 10.6 degrees at 5 fo at ff_hot and 85 C. The same lag raises the BP peak at the fast corners, so the response at fo rises there and dips at the slow corners.

The ripple from 1 kHz to 5 fo therefore spans 1.05 to 1.25 dB between its two worst corners (ff_wcs at -40 C below, ff_hot at 85 C above) however r8 and the lead are set, since both are ratios of rppd and cap_cmim that track fo.

## Attempts

Each attempt ran biquad_ac at every corner and -40, 27 and 85 C (``signoff sim`` with the values given by ``--at``). Attempts 1 to 3 ran on the working tree before commit 71ae56f, whose netlist differs from it only in the mode gates' driver, and attempt 4 after the follower_trim change of the systematic offset had moved the CFOAs' delay.

| # | Change | Ripple, worst low and high | Kept |
|---|---|---|---|
| 1 | r8 alone (41 um), set for a flat response at fo at tt | -0.53 dB (ff_wcs, -40 C) to +0.79 dB (ff_hot, 85 C) | no |
| 2 | 25 um cap_cmim across r8 to lead the BP term back, r8 40.5 um | -0.79 dB (ff_wcs, -40 C) to +0.50 dB (ff_hot, 85 C) | no |
| 3 | 18 um cap_cmim (XC8), r8 40.5 um, between the two | -0.50 dB (ff_wcs, -40 C) to +0.54 dB (ff_hot, 85 C) | replaced by 4 |
| 4 | after the follower_trim change, XC8 from 9 to 16 um and r8 from 40.0 to 40.5 um; kept 11 um and 40.3 um (commit d627c2f) | -0.58 dB (ff_wcs, -40 C) to +0.53 dB (ff_hot, 85 C) | yes |

The row ap_flatness stays pending with its best figure. At a trimmed fo the passive spread is gone, and only the CFOAs' own delay spread remains.

## Fix

None that fits within the design. A shorter CFOA delay, or a lead whose time constant follows the transistors rather than the passives, would narrow the spread.
