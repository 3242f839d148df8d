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

## Attempts

Each attempt was simulated on copies of the schematic netlists, with the offset bench at tt (30 samples) and the rows that it could cost.

| # | Change | lp_offset sigma | Cost | Kept |
|---|---|---|---|---|
| 1 | N mirror MNM1, MNM2 and their units at L = 4 um with W doubled, same overdrive | 10.6 mV | the mirror pole falls about four times, and the biquad's phase margin at ff_hot falls from 51.9 to 47.4 degrees against 45 | no |
| 2 | As 1, and the follower_trim OTA pairs and loads (XMA1, XMA2, XMB1 to XMB4) at four times their area | 10.1 mV | as 1 and 3 | no |
| 3 | The follower_trim change of 2 alone | 12.5 mV | trim loop at ff_hot falls from 84.3 to 71.6 degrees and from 23.8 to 15.7 dB | no |

## Conclusion

The limit is out of reach within the power and the loop margin that the binding rows leave. With both mirrors of every CFOA free of mismatch the budget would still hold 8.2 mV, of which the follower_trim cell alone gives 6.4 mV, and its replica devices must keep the follower's current densities (twice its sizes at twice its current). Halving the mirror sigma costs the biquad loop 4.5 degrees of its phase margin, so no attempt was kept. The row stays in the pending list at 12.3 mV, with 10.1 mV as the best figure of an attempt. The project's own row lp_offset_mean keeps the offset inside the 50 mV that the headroom budget leaves beside 0.6 Vpp at every corner.
