# Transistor wake run inside the model bench

## Cause

The model's wake time must be compared with the transistors' at each corner within the model bench's budget of about two minutes on one core. The wake testbench, with the sequencer co-simulated through d_cosim, took 115 s at tt, because every edge of the 25 MHz clock forces small steps on the whole circuit. The same circuit with EN_L and HOLD_L from PWL sources took 10 s.

## Fix

The model bench runs the sequencer with the model first and gives its en, EN_L and HOLD_L edges to benches/model_wake.sp, which drives copquad through the harness without a clock. The sequencer would act the same only when the circuit's RDY_L rises between the same two clock edges as the model's, so the bench checks this. Otherwise the model runs again with the circuit's RDY_L time, and the circuit once more with the new release, and a second mismatch fails the bench. At tt this run gave 2.137 us against 2.138 us from the wake testbench.
