# Trim inputs without VDDL

## Cause

The first trim benches drove TRIM_L4..TRIM_L0 from fixed sources at the 1.2 V level. When the vddl_loss testbench dropped VDDL, the two inputs of the default code 17 stayed high. In each of their level shifters the input pull-down then held one side of the latch low while the VDDL-loss detector pulled the other side low, so both PMOS loads conducted. The supply current 10 us after the loss was 93 uA at tt against 2 uA.

## Fix

The design was kept. TRIM_L comes from the 1.2 V logic, whose outputs fall with VDDL, so the benches now drive each code bit as a fraction of the bench's own VDDL through 1 kohm (benches/trim_code.spice). The vddl_loss testbench then gave 0.057 uA at tt. The datasheet states that TRIM_L must be driven from the VDDL domain, because an input held high from another supply while VDDL is absent draws about 45 uA a bit.
