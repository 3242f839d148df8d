# Enabled operating point lost at -40 C with the extracted CFOA

## Cause

The biquad_ac testbench takes the enabled circuit from a plain operating point. With the extracted CFOA in all four positions that operating point fails at -40 C: gmin stepping, source stepping and the transient operating point all give up ("Transient op failed, timestep too small"). This was seen at ss_cold (3.0 V), at ss_bcs and at ff_wcs (both at -40 C), on the commit that merged the drawn CFOA as well as on the later bias and VDDL-loss changes. The same testbench with the CFOA schematic (--schematic) converged at ss_cold and -40 C (LP fo 0.806 MHz, Q 0.818), and the extracted runs at 27 C and 85 C converged at every corner tried. The device or node that leaves the operating point ill-conditioned has not been located.

## Fix

None yet. Every biquad_ac row at -40 C on the extracted CFOA (lp_fo, bp_q and the rows taken from the native ss_cold run) prints no figure, so it fails. A likely route is the one taken for the powered-down testbench: reach the enabled state by a transient from a VDD ramp, and give the small-signal analysis that state as its starting point.
