# Operating point lost at ss_cold and -40 C

## Cause

copquad first inverted HOLD_L for the hold shifter with an sg13_hv inverter on VDDL. At ss, -40 C and a VDDL of 1.08 V its PMOS is barely on, so the shifter input was only weakly defined. Every operating point of the whole circuit at that corner then failed (gmin and source stepping and the transient operating point), with NaN on every node, while a transient from power-up ran normally. Replacing the hold shifter alone by a resistor made the operating point converge, which located the fault.

## Fix

The hold inversion and the second RDY inverter are the kit's sg13g2_inv_1 on VDDL, whose thin-oxide devices are fully on at 1.08 V. The first RDY inverter, which must take the 3.3 V swing, stays on thick oxide with a 3 um PMOS. The offset bench then converged at ss_cold and -40 C.
