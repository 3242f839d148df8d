# Shifter safe state comes back only at leakage speed

## Cause

Without VDDL the level shifter has no input drive and no standing current, and it must still settle with Y low. Its latch is skewed by a wider PMOS on the YB side, which wins on every VDD ramp, and a leakage-driven node then pulls the Y side low. A latch left in the unsafe state (Y high) when VDDL goes away returns only as fast as leakage allows: 19 us at ff_hot, about 4 ms at tt, and not within any simulated time at ss_cold.

## Fix

None yet. The VDD ramp with VDDL absent, which is the power-up case, settles safe at every corner, and the powerdown bench holds it. A VDDL that drops while VDD stays up and the shifter holds Y high is still open and is listed in signoff/pending.
