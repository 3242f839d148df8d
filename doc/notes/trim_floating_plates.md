# Floating trim plates at -40 C

## Cause

An off trim segment leaves its bottom plate floating, held only by the junction and channel leakage of its switch. The kit's PSP models come through OSDI and put no gmin across their junctions, so at -40 C that node has a conductance to anything of about 1e-20 S. At ff_hot and -40 C the operating point of biquad_ac then failed with "timestep too small" at codes 0, 17 and 28, and at ff_wcs and -40 C at code 5. Code 31, with every segment on, converged.

## Fix

The design keeps its floating plates. The biquad's simulations set the ngspice option rshunt=1e12 in signoff/copquad.toml, which puts 1 Tohm from every node to ground. It draws at most 3.6 pA from a node, a few nA in all at 3.6 V against the 2 uA power-down limit, and its pole with a plate's 25 fF lies at 6 Hz. The operating point then converged at every code that the trim search and biquad_ac ran.

Shorting each off segment with a second switch across it would have removed the floating node in the circuit itself, at the cost of ten more switches and their junctions on the Z nodes. It was not taken, because the floating plate adds its parasitic in series with the segment and so loads Z less.
