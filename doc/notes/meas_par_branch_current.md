# .meas par() of a branch current stops the transient

## Cause

ngspice implements `.meas ... par('expression')` with a hidden behavioural source (nodes pa_00, pa_01 and so on) that is solved with the circuit. An expression such as `1e12*abs(i(vlb1))` or `0.01/abs(i(vb))` has a kink or a pole near zero current, and the transient stopped at once with "Timestep too small ... trouble with node pa_00" at tt and ss_cold.

## Fix

Measure the branch current itself (`avg i(vlb1)`, `min i(vb)`, `max i(vb)`) and take the absolute value or the ratio in a `.meas ... param=` line, which is evaluated after the run. Keep par() for node voltages only.
