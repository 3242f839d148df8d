# Model fo and the fixed time step

## Cause

The first time loop of the model updated each integrator by forward Euler and each lag by its exact exponential, in the order of the signal path. At a 1 ns step its fo came out 0.64 % above the same equations run at 0.1 ns, and the BP peak 0.7 % low, because each stage took the value that the stage before had just computed and the loop lost about one step of delay for every stage.

## Fix

Every lag and every leaky integrator is a first-order section in trapezoidal form, which keeps its phase to second order in the step. The summer reads all its inputs, VIN included, from the step before, which breaks the algebraic loop, and its lag is one step shorter to return that delay. fo at 1 ns and at 0.25 ns then differed by 0.03 %. The model stops at elaboration when the step is not shorter than the summer's lag.
