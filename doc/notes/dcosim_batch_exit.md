# ngspice with d_cosim does not exit after a .control block

## Cause

In batch mode (ngspice -b), a deck with a d_cosim instance running Icarus and a .control block that ends after `run` prints its measures and then stays idle (more than ten minutes here, until it was killed). The cause inside ngspice was not traced further. The same deck without a .control block, or with `quit` as the last line of the block, exits normally.

## Fix

Benches that use d_cosim carry no .control block, which is how signoff runs them anyway. A deck run by hand with a .control block must end the block with `quit`.
