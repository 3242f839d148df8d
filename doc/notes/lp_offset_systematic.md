# Systematic LP offset from the follower_trim replicas

## 1. Cause

With VIN at VMID the loop forces the current into X1 to zero, so LP can leave VMID only through the offsets of the CFOAs. Each CFOA's X-Y offset, the Z-W offset of A1 and the Z currents were taken from the operating point of biquad_ac at commit f47626f (extracted CFOA), and the LP shift for each was found by adding a 1 mV source in series with the follower or a 10 nA current at Z. The sensitivities are given in the table below.

| Offset | LP shift per unit |
|---|---|
| X-Y of A1 (summer) | 3.16 mV/mV |
| X-Y of A2 | 0.89 mV/mV |
| X-Y of A3 | 1.20 mV/mV |
| Z-W of A1, through r3 | 0.86 mV/mV |
| current out of Z1, Z2, Z3 | -0.014 to -0.019 mV/nA |

The Z-W offsets of A2 and A3 only move their own capacitor nodes, and A4 does not reach LP. Every CFOA had an X-Y offset of +1.4 to +1.9 mV and A1 a Z-W offset of +4.1 to +5.4 mV. The 5/3 mirrors were found accurate, since A2 and A3 needed only 11 nA at X (0.07 % of the X stage's 15.5 uA) to hold their Z currents at zero. The shares at the three locked corners are given in the table.

| Share of the LP offset | tt | ss_cold | ff_hot |
|---|---|---|---|
| X-Y offsets of A1, A2 and A3 | 9.9 mV | 9.4 mV | 7.3 mV |
| Z-W offset of A1 | 4.3 mV | 4.6 mV | 3.5 mV |
| Z currents and the rest | -0.9 mV | -0.7 mV | -1.0 mV |
| LP offset, biquad_ac | 13.4 mV | 13.3 mV | 9.8 mV |

The X-Y offset is what follower_trim should null. Each candidate was removed in turn in a copy of the run deck, and the LP offset that was left is listed below.

| Candidate, removed | tt | ss_cold | ff_hot |
|---|---|---|---|
| none | 13.4 mV | 13.3 mV | 9.8 mV |
| replica current sources, replaced by exact copies of three bias_gen units at the diode's Vds | 6.8 mV | 8.3 mV | 1.8 mV |
| OTA systematic offset, loads at the unit devices' density | 8.3 mV | 9.5 mV | 6.8 mV |
| replica loads XMPD and XMND, given the CFOA's low-voltage cascodes | 13.4 mV | not run | not run |

Two causes remained. The replica sinks and sources sat at VMID, about 0.9 V above the Vds of the bias_gen diodes that they copy, so the P half ran at 30.7 uA and the N half at 29.7 uA at tt. The CFOA balances its X stage between the two, and X settles about 1 mV above Y. The OTAs had low-gm loads (8/4 and 3/4), which put the diode side of each pair 0.5 to 0.6 V away from the output line. The pairs' drain voltages then differed, and the replicas were held at +2.6 mV (P half) and -0.9 mV (N half) from VMID. r3 carries A1's Z-W offset into LP, so LP moves by 1/r3 with it. The loads of the W outputs carry no DC current worth counting.

## 2. Fix

follower_trim was changed as follows. Only this cell changed.

| Device | Before | After |
|---|---|---|
| XMNK, P half sink | 30/2 from VBNR, drain at XPR | 90/6 from DNR, mirroring XMND, behind cascode XMNKC (30/1, gate VMID) |
| XMND, N half drain load | 30/2 | 90/6, same density |
| XMPK, N half source | 60/2, drain at XNR | unchanged, behind cascode XMPKC (60/1, gate VMID) |
| XMA3, XMA4, VBP OTA loads | 8/4 | 80/4 |
| XMB3, XMB4, VBN OTA loads | 3/4 | 40/4 |

The P half now copies the N half's current, so both halves run at one current whatever the bias_gen units do. The long mirror and the cascodes keep the copy within about 0.5 % over the corners. The OTA loads at the unit devices' density put both pair drains near the output line. The offset that is left comes mostly from A1's Z-W offset (about 2.5 to 3.3 mV through r3), which follower_trim cannot reach because both followers of a CFOA share VBN and VBP.

## 3. Results

biquad_ac at each corner (`signoff sim ... biquad_ac --corner C --samples 0`) gave the LP offsets below, before at commit f47626f and after at commit e4d5424.

| Corner | Before | After | After, -40 C | After, 85 C |
|---|---|---|---|---|
| tt | 13.37 mV | 1.85 mV | 2.82 mV | 0.71 mV |
| ss_cold | 13.30 mV | 2.68 mV | 2.68 mV | 0.49 mV |
| ff_hot | 9.82 mV | 0.95 mV | 2.99 mV | 0.95 mV |
| ss_bcs | 12.07 mV | 0.28 mV | 2.68 mV | 0.28 mV |
| ff_wcs | 13.92 mV | 2.97 mV | 2.97 mV | 1.10 mV |

The row lp_offset_systematic holds the offset within 3 mV at each corner's own temperature. The margin is small at ff_wcs and at -40 C in general. A copy with r3 10 % shorter gave 3.24 mV at ff_wcs (2.97 mV before the change), because A1's Z-W offset drives a larger current through it.

The rows that the change could cost were run with `signoff sim` at commit e4d5424 at tt and at their worst corner, and every one was met. The trim loops kept 78.2 degrees and 25.2 dB at worst of tt, ss_cold and ff_hot, lp_noise was 224.2 uVrms at tt and 85 C, power 3.75 mW at ff_hot, the biquad loop 49.9 degrees at ff_hot, lp_thd -90.5 dBc at ss_cold, RDY followed every bias line by 65 ns at ff_hot and 3.0 V, and wake_settle was 2.60 us at ff_wcs (2.88 us there with a hold count of 15). The trim search at ss_cold chose code 4 and gave fo 0.992 MHz at 27 C and 241.0 uVrms at 85 C. The rejection of VDD at LP at 1 kHz rose to 64.4 dB at ss_bcs (38.3 dB in the CI run of commit 9b7b70c), because the cascoded replica sources no longer follow VDD.

The fix lowered the X stage current by a few percent, so LP fo fell by about 1.1 % (0.955 to 0.945 MHz at tt, 0.768 to 0.759 MHz at ss_cold and 85 C against 0.75 MHz).

## 4. Open item

Nulling A1's Z-W offset needs its own bias lines for the Z-W followers and a W-stage replica in follower_trim. That is a change of the CFOA's ports and layout and was not made.

## 5. Attempts on the 3 mV row

The balanced notch summer then shortened r3 by 9 % (123.5 to 112.5 um) after A1's gain, and the row missed at ff_wcs. The attempts are listed below, each from `signoff sim` of biquad_ac at every corner.

| # | Change | Offset at ff_wcs, -40 C | Kept |
|---|---|---|---|
| 1 | follower_trim as in section 2, r3 = r2 (commit e4d5424) | 2.97 mV | yes |
| 2 | the follower_trim OTA pairs at L = 4 um and twice the width, VBN OTA loads 80/8 (attempt 5 of the note on the LP offset budget) | 2.42 mV at worst over the corners | no, RDY rose 7 to 48 ns before the trimmed lines settled (bias_rdy_order at ss_bcs and at tt with 3.0 V) |
| 3 | r3 at 110.4 um (commit 3005d7e) and then 112.5 um (commit d627c2f), the notch summer's values with the phase leads | 3.34 mV, then 3.29 mV | yes, set by the notch |

The row stays pending at 3.29 mV. The offset that is left follows A1's Z-W offset, which follower_trim cannot reach.
