# LP offset budget and the stretch row lp_offset

## Budget

The untrimmed LP offset has a sigma of 12.3 mV over the 30 fixed-seed samples of the offset bench at tt on the extracted CFOA (CI runs of commits 557c585 and 536f51d), against the stretch limit of 5 mV. On the schematic netlists of commit 7414236 it was 12.9 mV. `scripts/offset_budget.py` finds where it comes from. It steps the threshold (1 mV) and the mobility factor (1 %) of every MOSFET of the four CFOAs, the follower_trim cell and bias_gen in turn, takes the LP shift of each step from an operating point, and weights it with the kit's mismatch sigma for the device's area (NMOS 7 mV um and 0.5 % um, PMOS 4.5 mV um and 0.4 % um, over the square root of W L). The CFOA is taken on its schematic netlist so that the devices keep their names. ngspice draws the mismatch of every instance on its own, with a sigma set by that instance's area, so the units of a device drawn as several units average to the sigma of its whole area, which is the sigma that the budget uses. The budget therefore holds for the drawn CFOA too, whose simulated view merges the units of each device into one (the note on the operating point lost with the extracted CFOA).

The run at tt on the schematic netlists of commit 7414236 (165 devices, 331 operating points, before bias_gen's start-up was redrawn) gave a root sum of 13.0 mV, which agrees with the mismatch run. The table below groups the contributions by device, adding the four CFOAs in power.

| Device | Role | Sigma at LP (mV) | Share of the variance |
|---|---|---|---|
| MNM1 | N mirror input, 15/2 | 7.5 | 34 % |
| follower_trim | replicas, OTAs and their loads | 6.4 | 24 % |
| MNM2 | N mirror output, 25/2 | 5.8 | 20 % |
| bias_gen | unit sink and mirror | 3.0 | 5 % |
| MN2 | Y-X follower N shifter | 2.8 | 5 % |
| MPM1 | P mirror input, 60/2 | 2.7 | 4 % |
| MN3 | Y-X follower N output | 2.2 | 3 % |
| MPM2 | P mirror output, 100/2 | 2.1 | 3 % |
| the rest | | 1.9 | 2 % |

By position, A3 gives 7.1 mV, A1 6.4 mV, A2 5.4 mV and A4 nothing, since NOTCH is not LP. A mismatch of the N mirror leaves a current in Z at DC. In an integrator that current must be cancelled through X, so the integrator's input moves by about that current times RI over k, and the loop carries it to LP. The largest single device, MNM1 of A3, gives 5.2 mV.

### Budget after the fix of the systematic offset

`make offset_budget` at commit e4d5424 gave a root sum of 12.32 mV from 156 devices at tt. The N mirrors of the CFOAs (MNM1 7.3 mV, MNM2 5.7 mV) and follower_trim (6.1 mV) still hold about 80 % of the variance. bias_gen no longer appears, because the P half's sink now copies the N half's current and no longer a bias_gen unit. The largest devices of follower_trim are listed below.

| Device | Role | Sigma at LP (mV) |
|---|---|---|
| XMNL | N shifter replica, 40/1 | 3.5 |
| XMNO | N output replica, 60/1 | 2.7 |
| XMNS | N shifter sink replica, 20/2 | 2.0 |
| XMA1, XMA2 | VBP OTA pair, 80/2 | 1.7 each |
| XMB3, XMB4 | VBN OTA loads, 40/4 | 1.3 each |

The replica devices must keep the CFOA's lengths and current densities, and a larger replica at the same density costs about 0.3 mW at ff_hot, where the power is 3.75 mW against 4 mW.

## Attempts

Each attempt was simulated on copies of the schematic netlists, with the offset bench at tt (30 samples) and the rows that it could cost.

| # | Change | lp_offset sigma | Cost | Kept |
|---|---|---|---|---|
| 1 | N mirror MNM1, MNM2 and their units at L = 4 um with W doubled, same overdrive | 10.6 mV | the mirror pole falls about four times, and the biquad's phase margin at ff_hot falls from 51.9 to 47.4 degrees against 45 | no |
| 2 | As 1, and the follower_trim OTA pairs and loads (XMA1, XMA2, XMB1 to XMB4) at four times their area | 10.1 mV | as 1 and 3 | no |
| 3 | The follower_trim change of 2 alone | 12.5 mV | trim loop at ff_hot falls from 84.3 to 71.6 degrees and from 23.8 to 15.7 dB | no |
| 4 | follower_trim with one current in both replica halves and its OTA loads at the unit devices' density (the fix of the systematic offset, commit e4d5424) | 12.1 mV | none found: trim loop 78.2 degrees and 25.2 dB at worst of tt, ss_cold and ff_hot, lp_noise 224.2 uVrms, power 3.75 mW at ff_hot, loop 49.9 degrees, RDY order 65 ns | yes |
| 5 | As 4, with the follower_trim OTA pairs at L = 4 um and twice their width and the VBN OTA loads at 80/8 | 11.3 mV | RDY rises 7 to 48 ns before the trimmed lines settle (bias_rdy_order at ss_bcs, and at tt with 3.0 V) | no |

## Conclusion

The limit is out of reach within the power and the loop margin that the binding rows leave. With both mirrors of every CFOA free of mismatch the budget would still hold 8.2 mV, of which the follower_trim cell alone gives 6.4 mV, and its replica devices must keep the follower's current densities (twice its sizes at twice its current). Halving the mirror sigma costs the biquad loop 4.5 degrees of its phase margin, so attempts 1 to 3 were not kept. The row stays in the pending list at 12.1 mV (offset bench at commit e4d5424), with 10.1 mV as the best figure of an attempt that was not kept. Attempt 5 reached 11.3 mV, but the slower trim loops let RDY rise before the trimmed lines settle. The project's rows lp_offset_systematic (3 mV at every corner) and lp_offset_max (every sample within 50 mV) keep the offset inside the 50 mV that the headroom budget leaves beside 0.6 Vpp. The largest of the 30 samples at commit e4d5424 was 25.9 mV.
