# Transistor wake run inside the model bench

## Cause

The model's wake time must be compared with the transistors' at each corner within the model bench's budget of about two minutes on one core. The wake testbench, with the sequencer co-simulated through d_cosim, took 115 s at tt, because every edge of the 25 MHz clock forces small steps on the whole circuit. The same circuit with EN_L and HOLD_L from PWL sources took 10 s.

## Fix

The model bench runs the sequencer with the model first and gives its en, EN_L and HOLD_L edges to benches/model_wake.sp, which drives copquad through the harness without a clock. At tt this run gave 2.137 us against 2.138 us from the wake testbench.

Timed from en, both runs shared the whole sequence up to the release, which hid most of a difference in the settling itself, and the first form of the bench replaced the model's RDY_L time by the circuit's and ran again wherever the two fell in different clock periods. The bench now times the settling from each one's own HOLD_L edge (row model_wake) and reports the model's RDY_L time after EN_L against the circuit's as rdy_error_ns (row model_rdy, one 40 ns clock), with no rerun.
