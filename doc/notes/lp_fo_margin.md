# LP fo margin in its window

## Cause

lp_fo must stay within 0.75 to 1.25 MHz at every corner from -40 to 85 C. On the schematic netlists of the first cut it sat at 0.767 MHz at ss_cold and 85 C and at 1.221 MHz at ff_hot and -40 C, 2.3 % and 2.4 % inside the window, against a mismatch spread of fo of 0.9 % sigma at tt. The passives set most of the spread. Over temperature rppd alone moves fo by 2.1 %, but at tt fo fell 5.1 % from -40 to 85 C (0.984, 0.956 and 0.934 MHz), so the CFOAs add about 3 %.

## The CFOA share

The cfoa bench at tt, -40, 27 and 85 C on the schematic netlists gave the figures below.

| Figure | -40 C | 27 C | 85 C | Change |
|---|---|---|---|---|
| Rx (kOhm) | 1.989 | 2.140 | 2.236 | +12.4 % |
| Rw (kOhm) | 0.559 | 0.607 | 0.640 | +14.5 % |
| beta | 0.924 | 0.920 | 0.917 | -0.8 % |
| alpha | 0.989 | 0.989 | 0.989 | flat |
| k | 1.668 | 1.668 | 1.668 | flat |
| supply (uA) | 320 | 352 | 400 | +25 % |

The followers run in moderate inversion, where gm grows more slowly than the current while the thermal voltage rises, so Rx and Rw rise with temperature although the constant-gm bias holds the gm of its own strongly inverted unit devices. Each share of the fo drift was estimated from the biquad's equations: Rx in series with the integrator resistors gives about 1.0 %, Rx at the summer's X1, where it also divides the feedback of r2 and rq, about 1.8 %, and beta about 1.1 % (Rw against loads near 8 kOhm, with fo going as beta to the power 1.5). alpha and k do not move.

## Attempts

| # | Change | Result | Kept |
|---|---|---|---|
| 1 | Summer resistors R1, R2, RQ and R3 at 1.5 times their length, R3 re-centred, so that Rx at X1 weighs less | the tt drift fell to 4.7 %, and the margins became 3.0 % at ss_cold and 85 C and 2.4 % at ff_hot and -40 C, but lp_noise rose from 227.5 to 244 uVrms at tt and 85 C against 250 | no |
| 2 | Follower devices MP1, MN2, MN3, MP4, MP5, MN6, MN7 and MP8 at L = 2 um, towards strong inversion | Rx rose 15.6 % (2.45 to 2.83 kOhm) and the follower offsets grew to 11 to 37 mV | no |
| 3 | On the extracted CFOA, the integrator resistors re-centred from 187 to 184.3 um and rq from 104 to 102.5 um | extracted, 0.7675 MHz at ss_cold and 85 C and 1.220 MHz at ff_hot and -40 C, 2.3 % and 2.4 % inside the window; Q 0.820 at tt | yes |

A part of rhigh in series with the integrator resistors was worked out and not run. Its -2300 ppm/K would offset the CFOAs' drift, but its process spread of 25 % adds as much to the corner spread as the temperature drift removes.

The extracted CFOA brings fo down by 1.2 % from the schematic (0.945 against 0.956 MHz at tt and 27 C before attempt 3). Attempt 3 balances the two ends again, but it cannot widen them, since the spread from ss_cold at 85 C to ff_hot at -40 C is a ratio of 1.589 against the window's 1.667.

## Result

lp_fo is met at every corner on the extracted CFOAs, 2.3 % and 2.4 % inside the window, short of the 4 % that was aimed for. The remaining CFOA drift can only be cut by a lower Rx, which costs supply current, or by larger resistors, which cost noise, and the noise margin at 85 C is the smaller of the two.
