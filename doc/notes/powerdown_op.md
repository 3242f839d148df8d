# Powered-down operating point lost at ff and -40 C

## Cause

The powerdown testbench took the powered-down state from the operating point at full VDD with VDDL present. At ff, 3.6 V and -40 C that operating point failed: dynamic and true gmin stepping, source stepping and the transient operating point all gave up with NaN on every node, and the run printed no figure. With VDDL absent, or with VDD ramped from zero, the same circuit converged. One operating-point attempt took 3.7 minutes there, so the device that leaves it ill-conditioned was not located.

## Fix

The testbench now ramps VDD from zero over 1 us, as the wake and power testbenches do, which is also how the part reaches power-down. It covers three orders of the supplies: VDDL up before VDD, VDDL up 2 us after VDD (vddl_rise), and VDDL absent. HOLD_L follows VDDL, as it would from a VDDL-domain driver. At ff, 3.6 V and -40 C all three converged, with 0.124 uA and the capacitors held (VDDL present) and 0.003 uA (VDDL absent).
