# Planted fault in a leaf that the sign-off never saw

## Cause

The CI run of commit 44235b5 failed its faults check on mode_gate_phase: "no item of spec:notch_depth_balanced went from pass to fail". The faulted run read a notch depth of -35.6 to -61.1 dB over the 15 biquad_ac runs, the same as the clean run. Its netlists held xmn8x with its gate on AP, as in the clean source.

The patch changes spice/mode_gates.spice, but the configuration reads each leaf from build/spice/{cell}.spice, which `make netlists` writes from the source with its wire loads. signoff builds nothing, so the faulted copy was judged on the clean copy's built netlist. The earlier faults on the biquad patch spice/copquad.spice, which the decks include directly, so they never met this.

## Fix

The fault's entry in signoff/copquad.toml has `build = "make -B build/spice/mode_gates.spice"`, which remakes that netlist from the patched source in the copy. Any later fault on a leaf takes the same key.

In the CI run of commit 53e8a37 the fault was caught: the notch stood 8.8 to 17.1 dB above the passband instead of 35.6 dB or more below it, at all 15 corners and temperatures.
