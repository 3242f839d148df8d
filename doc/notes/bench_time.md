# Sign-off time after the all-pass mode

## Cause

The CI run of commit 44235b5 took 36 minutes for copquad alone on 8 cores, against 20 for the whole of CI. Summed over its runs, ngspice spent 10,759 s, of which the wake bench took 5,623 s in 12 runs of 390 to 565 s each, and the new ap_toggle bench 1,245 s. A wake run at tt held 15,672 time points for 6 us: the 25 MHz bench clock reached the sequencer's bridge through a standard-cell buffer, and each of its 50 edges a microsecond was resolved in the analog transient, although the clock drives nothing but the sequencer.

## Fix

The clock source drives the bridge directly through its 50 ohm. The wake run at tt then held 5,111 points and took 48 s against 157 s alone, with the same figures (settling 2.19484 against 2.19481 us, RDY and release within 1 ns). A digital clock from d_osc took 44 s but made the Icarus shim report time reversals, where an analog step was rejected after a clock event had reached Icarus, so it was not kept. ap_toggle was cut from 18 us to 15 us while its edges went from two to eight. ap_toggle now takes about 130 s a corner. `.ci/run` on a clean clone of commit 53e8a37 took 15 minutes 31 s on 8 cores in all, of which copquad took 437 s for its rows and 328 s for its planted faults.
