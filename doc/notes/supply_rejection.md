# Supply rejection at LP

## 1. Figures

The psrr bench drives VDD with an AC of 1 at its corner value, with the filter enabled and released at trim code 17, and takes LP against VMID. VIN and VMID carry no AC. The table below gives the rejection at every corner from `signoff sim signoff/copquad.toml psrr --corner C --samples 0` at commit 0d7d08d.

| Corner | 1 kHz (dB) | 1 MHz (dB) | 25 MHz (dB) |
|---|---|---|---|
| tt | 48.3 | 31.1 | 20.2 |
| ss_cold | 47.8 | 33.2 | 20.0 |
| ff_hot | 47.7 | 30.0 | 20.4 |
| ss_bcs | 38.3 | 28.8 | 20.2 |
| ff_wcs | 53.8 | 33.9 | 20.4 |

The row psrr_lp_1k (30 dB at 1 kHz) is met at every corner. The project's rows psrr_lp_1k_45 (45 dB at 1 kHz) and psrr_lp_1m (35 dB at 1 MHz) are not met and stand on the pending list, and the 25 MHz figure, which sits at the chip's clock, is printed without a row.

## 2. Method

The paths were found in scratch copies of the psrr deck that `signoff sim` wrote at tt and at ss_bcs at commit f47626f, whose circuit is the one of commit 0d7d08d. Two kinds of break were used.

- Line break. Each bias line (VBN, VBP, VBNC, VBPC) reaches the four CFOAs through a series controlled source. The source keeps the line's operating point through a low-pass of about 0.2 uHz, but gives the CFOA gates an AC-ideal line: VBP and VBPC follow VDD, and VBN and VBNC stay quiet. The bias side keeps its loads and the trim loops stay closed.
- Supply split. Every VDD terminal of the design is moved onto one of 40 groups by cell, device and CFOA position, each with its own source at the corner's VDD, and one AC run for each group gives its share of LP. The shares add up to the full response at every frequency. Taking one share away gives the rejection that the design would have with that path on a clean supply.

Taking the supply of a bias_gen or follower_trim device away alone unbalances the line that the device references, so those cells are judged by the line breaks. The n-wells of the follower PMOS devices sit on their own sources, and their junctions go to the substrate, so they are no path. The VDD of the extracted CFOA reaches its isolated p-wells through the NBulay rings.

## 3. Paths and shares

The table below gives the rejection with one path broken, in dB at 1 kHz, 1 MHz and 25 MHz. MPM1 and MPM2 are the P mirror into Z, and MN2, MN6 and MN7 the follower NMOS devices whose drains are on VDD.

| Path broken | tt 1 kHz | tt 1 MHz | tt 25 MHz | ss_bcs 1 kHz | ss_bcs 1 MHz | ss_bcs 25 MHz |
|---|---|---|---|---|---|---|
| none | 48.3 | 31.1 | 20.2 | 38.3 | 28.8 | 20.2 |
| VBP line at the CFOAs | 35.1 | 50.1 | 20.3 | 33.1 | 41.2 | 20.3 |
| VBN line | 30.7 | 25.1 | 20.5 | 33.4 | 23.7 | 20.5 |
| VBPC line | 48.3 | 31.3 | 20.3 | 38.3 | 28.9 | 20.2 |
| VBNC line | 48.1 | 31.1 | 20.2 | 38.3 | 28.7 | 20.2 |
| all four lines | 26.0 | 27.8 | 20.5 | 25.1 | 25.5 | 20.6 |
| P mirror of A3 (LP) | 40.8 | 45.3 | 19.0 | 34.7 | 44.4 | 18.9 |
| P mirror of A2 (BP) | 42.2 | 36.3 | 20.2 | 35.5 | 32.3 | 20.1 |
| P mirror of A1 (HP) | 35.0 | 32.3 | 20.3 | 30.9 | 29.0 | 20.3 |
| cascode bodies, all CFOAs | 48.3 | 31.4 | 20.2 | 38.4 | 28.8 | 20.0 |
| follower drains of A1 | 33.2 | 28.9 | 20.2 | 30.4 | 26.6 | 20.2 |
| follower drains of A3 | 41.6 | 35.5 | 21.6 | 35.6 | 31.4 | 21.4 |
| isolated p-wells of A3 to NBulay | 48.3 | 27.6 | 28.8 | 38.3 | 26.1 | 28.9 |
| isolated p-wells, all CFOAs | 48.3 | 26.2 | 29.5 | 38.3 | 25.2 | 29.6 |
| extracted wiring to VDD, A3 | 48.3 | 26.7 | 22.1 | 38.3 | 25.2 | 22.0 |
| p-wells and wiring, all CFOAs | 48.3 | 20.9 | 31.5 | 38.3 | 20.1 | 30.7 |
| level shifters (enable, hold, trim) | 48.3 | 31.4 | 20.2 | 38.3 | 29.0 | 20.2 |
| wake switches | 48.3 | 31.3 | 20.2 | 38.3 | 28.9 | 20.1 |
| VDDL-loss detector | 48.3 | 31.1 | 20.2 | 38.3 | 28.8 | 20.1 |

At 1 kHz VDD reaches LP through the P mirrors and the follower drains of the CFOAs, A1 first. With all four lines broken the rejection is only 26.0 dB at tt, and the split of that case at ss_bcs puts the P mirror of A1 at -35.7 dB and its follower drains at -34.9 dB of VDD, the largest shares. The follower_trim servo moves VBN and VBP to cancel the follower offset that VDD makes, so breaking either line alone lowers the figure. The servo's replicas copy the Y-X follower but not the Z mirrors, and what they leave is least cancelled at ss_bcs.

At 1 MHz the largest path is the P mirror of A3, whose current is integrated on Z3, the node behind LP. With that mirror alone on a clean supply the rejection rises to 45.3 dB at tt and 44.4 dB at ss_bcs. An AC-ideal VBP gives 50.1 dB at tt as well, but costs 13 dB at 1 kHz, since the servo's VBP is part of the cancellation there. The other shares at 1 MHz partly cancel each other, so taking the p-wells or the wiring away alone lowers the figure.

At 25 MHz the largest path is the junction of the isolated p-wells of A3 with their NBulay ring on VDD, about 208 fF on W3 (LP) and 274 fF on the follower nodes B1, B2 and X. Without it the rejection is 28.8 dB at tt, and without every CFOA's p-wells and its extracted wiring to VDD it is 31.5 dB. The bias lines, the cascode lines, the level shifters, the trim array's switch gates and the wake switches each move it by 0.3 dB or less.

## 4. Attempts

Each change below was simulated in a scratch copy of the same decks. The first seven lie outside the CFOA. The last two change the CFOA, whose schematic and layout would have to carry them: its NBulay rings on a supply of their own, and a longer N output device in the Y-X follower, whose drain sits on the P mirror's diode.

| # | Change | tt 1 kHz, 1 MHz, 25 MHz (dB) | ss_bcs 1 kHz, 1 MHz, 25 MHz (dB) |
|---|---|---|---|
| 1 | bias_gen: 2 pF from its VBP to VDD and from its VBN to VSS | 48.3, 31.8, 20.2 | 38.3, 29.2, 20.2 |
| 2 | follower_trim: XCP doubled to about 10 pF | 48.3, 31.7, 20.3 | 38.3, 29.0, 20.2 |
| 3 | copquad: VBP to the CFOAs through 200 kohm with 4 pF to VDD | 48.2, 30.1, 20.2 | not run |
| 4 | copquad: as 3 with 50 kohm and 2 pF | 48.3, 26.6, 20.2 | not run |
| 5 | copquad: 2 pF from VBPC to VDD | 48.3, 31.1, 20.2 | 38.3, 28.8, 20.2 |
| 6 | copquad: 2 pF from VBNC to VSS | 48.3, 31.2, 20.2 | 38.3, 28.8, 20.2 |
| 7 | follower_trim: the replica p-well loads (XPR, BR, TP) to VDD in place of VSS | 48.3, 32.6, 20.2 | not run |
| 8 | CFOA: NBulay rings fed from VDD through 20 kohm with 5 pF to VSS, each CFOA | 48.3, 28.3, 28.9 | 38.3, 26.6, 29.0 |
| 9 | CFOA: MN3 at 60 um by 2 um, and the replica XMNO likewise | 53.5, 30.0, 19.6 | 39.7, 28.0, 19.6 |

None of the changes outside the CFOA raised 1 MHz by more than 1.5 dB, or moved 1 kHz at ss_bcs or 25 MHz by more than 0.1 dB. The filter on VBP of attempts 3 and 4 takes the servo's correction off the CFOAs and lowers 1 MHz. Change 8 gave 47.8, 29.6 and 27.3 dB at ss_cold, 47.7, 27.7 and 29.5 dB at ff_hot and 53.8, 30.1 and 28.2 dB at ff_wcs, and with 2 pF in place of 5 pF it gave 28.1 dB at 25 MHz at tt and ss_bcs. It lowers 1 MHz by 2.2 to 3.8 dB, because the well junctions partly cancel the P mirror path there.

Change 9 raised 1 kHz by 5.2 dB at tt but by only 1.4 dB at ss_bcs, and lowered 1 MHz and 25 MHz.

Change 7 also shows a gap in the wire loads. The isolated p-well junctions of the follower_trim replicas and OTA pair are loaded to VSS, while their NBulay rings sit on VDD as in the CFOA, so the bench leaves their supply coupling out. It moved the figures by 1.5 dB at most.

## 5. Fix

The three largest paths are inside the drawn CFOA: the P mirror of A3 at 1 MHz, the P mirrors and follower drains of A1 at 1 kHz, and the isolated p-wells of A3 at 25 MHz. No change outside the CFOA was found that reaches 35 dB at 1 MHz or 45 dB at 1 kHz at ss_bcs, so the design is unchanged and the rows stand on the pending list. A fix needs the CFOA's NBulay rings on a well supply of their own, filtered from VDD above the cell, together with a P mirror whose output current into Z follows VDD less at 1 MHz. Both change the CFOA's schematic and layout, which must then be DRC and LVS clean.
