# Follower offset reached LP six times over

## Cause

Each follower of the CFOA gives X = Y + Vsg(P shifter) - Vgs(N output), and W likewise from Z. The N/P difference d does not cancel, because the two devices differ in type. In the biquad the integrators force X2 and X3 to VMID, and LP settles about 6 d away from VMID. The first cut nulled d at tt and 27 C by the P shifter width (85 um against 20 um), and biquad_ac at tt then gave an LP offset of +196 mV at -40 C and -144 mV at 85 C. At ss_cold and ff_hot with a fixed bias d was +31 mV and -29 mV, which would have taken LP 0.19 V off VMID beside a 0.6 Vpp signal.

## Fix

The follower_trim cell holds two replica halves of the follower at Y = VMID, each with its output device at a fixed current from the constant-gm bias. One OTA moves VBP until the P-shifter replica reads VMID, the other moves VBN until the N-shifter replica does. Both shifter lines of all four CFOAs follow, so d is nulled and the X and W stages run at their design currents whatever Vtn - |Vtp| does. biquad_ac at tt then gave 4 to 6 mV over -40 to 85 C. The row lp_offset_mean holds it at every corner.
