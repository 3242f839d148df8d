# Notch summer: the zero below fo and HP above unity

## Cause

With r1 to r6 all equal, the notch sat at 0.949 to 0.975 fo, only 21 to 25 dB deep, HP read 2.1 to 2.3 dB at five times fo and both notch passbands about 2.3 dB above unity (CI run of commit 9b7b70c, and ``signoff sim`` of biquad_ac at tt at commit f47626f: ratio 0.964, depth 23.5 dB, HP 2.15 dB at 5 fo, NOTCH 2.32 dB at 1 kHz).

Three causes were found in that sweep at tt by dividing the outputs against each other.

1. A1's gain g1 is 1.07 with r3 = r1. |HP/LP| (fo/f)^2 reads g1 r3/r2 directly, and it was 1.070 from 0.1 to 5 fo. The zero sits at fo/sqrt(g1 r3/r2), so at 0.967 fo.
2. Each integrator lags its ideal -90 degrees by 2.1 degrees at fo and 10.8 degrees at 5 fo, about a 6 ns delay. The two lags put LP 4.2 degrees behind HP at the notch, which limits the depth to about 25 dB, and with A1's own 3.7 degrees they lower the loop's damping above fo, so HP peaks 2.45 dB at 2 fo.
3. A4 has the 5/3 mirror of every CFOA with r6 = r4 = r5, so its gain on each input is 1.31.

## Fix

- r3 falls to 112.5 um (from 123.5 um), which sets g1 r3/r1 to unity. That places the zero at fo with r4 = r5 and sets HP's passband in one step. r4 and r5 are left equal, so only r3 places the zero.
- rppd of 16.5 um (XRZ1) and 4 um (XRZ2) in series with C1 and C2 lead each integrator by its own lag. XRZ1 takes A1's lag as well, so the loop's damping and HP are flat, and LP then leads HP by that amount at A4. A 21.8 um cap_cmim (XC4) across r4 leads HP back. A larger XC4 deepens the notch at the slow corners but lifts the upper notch passband at 5 fo, so it is set between the two.
- r6 falls to 94.6 um, which sets both notch passbands to unity.
- R1 = R2 and rq were re-centred for fo and Q.

The values were first set at commit 71ae56f and set again at commit d627c2f, after the follower_trim change of the systematic offset had lowered the CFOAs' bias a few percent and lengthened their delay.

The leads are ratios of rppd and cap_cmim, so they hold over the passive corners, but the CFOAs' delay is fixed in time while fo moves from 0.76 to 1.22 MHz. The residual phase error at the notch therefore spreads with fo, from -1.8 degrees (fast passives, 85 C) to -3.6 degrees (slow passives, -40 C) before XC4, and the depth is 36 to 80 dB over the corners, with the worst at ff_hot and 85 C. The figures of the final values are in the datasheet, from its named run.
