# Shifter safe state comes back only at leakage speed

## Cause

Without VDDL the level shifter has no input drive and no standing current, and it must still settle with Y low. Its latch is skewed by a wider PMOS on the YB side, which wins on every VDD ramp, and a leakage-driven node then pulls the Y side low. A latch left in the unsafe state (Y high) when VDDL goes away returns only as fast as leakage allows: 19 us at ff_hot, about 4 ms at tt, and not within any simulated time at ss_cold.

## Fix

The VDD ramp with VDDL absent, which is the power-up case, settles safe from the skew alone at every corner, and the powerdown testbench holds it. For a VDDL lost while the shifters hold Y high, a VDDL-loss detector on VDD now forces both latches safe within a microsecond. The note on losing VDDL while enabled has its figures.
