# Operating point lost with the extracted CFOA

## Cause

Magic writes every finger of the drawn CFOA as an sg13_hv MOSFET of its own, 187 of them against the schematic's 20 devices. With that netlist in all four positions, the thd testbench at ss_cold (3.0 V, -40 C) found no operating point of the enabled, released biquad: dynamic and true gmin stepping, source stepping and the transient operating point all failed, with NaN on every node. The powerdown testbench failed the same way at ff_hot with VDD and VDDL up from the start (rows powerdown_current and powerdown_held). The same testbenches converged on the schematic netlist.

The operating point itself exists: a DC sweep of temperature from 27 C down to -40 C on the extracted netlist converged at every 1 C step. The failure was located by replacing one CFOA position at a time in a copy of the thd deck: the extracted CFOA in A1 or in A2 alone was enough to lose the operating point, while the schematic CFOA with its fingers typed out as separate devices (no parasitics, no dummies) failed in the same way. Removing the wiring capacitors or the shorted dummies, adding .nodeset on the X, Z and output nodes, an rshunt of 1e15 to 1e10 ohm, KLU, and 100 gmin and source steps all left gmin and source stepping failing. The number of parallel devices, not the layout, broke ngspice's continuation.

## Fix

scripts/fingers.py merges the parallel fingers of Magic's netlist before scripts/isolwells.py adds the well junctions (make layout). Fingers on the same gate, bulk, pair of diffusion nets, width and length become one device with ng fingers, and each junction area and perimeter stays on the net where it was extracted. The wiring capacitors are not touched. The simulated view then holds 22 devices, the 20 of the schematic and one PMOS and one NMOS device of shorted dummies. thd at ss_cold then gave -91.1 dBc and powerdown at ff_hot 0.0036 uA (`signoff sim` with `--samples 0` at commit 1bc4341, which also carries the follower n-well junctions), against -91.2 dBc and 0.0031 uA on the schematic. The merge also cut the power testbench at tt from 45 s to 8 s.

A merged device takes one mismatch draw for its whole area, as the schematic's device does, where the fingers as extracted would take one each. The offset and mismatch rows keep the schematic's statistics.
