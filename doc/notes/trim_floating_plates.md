# Trim array: operating point at -40 C and floating plates

## Cause

Two failing cases came with the trim array.

The operating point of biquad_ac failed with "timestep too small" at ff_hot and ff_wcs at -40 C at every code but 31. The trim level shifters whose input is low leave their backstop node (safe) held by nothing but the leakage of two off devices, and the kit's MOS models come through OSDI without gmin across their junctions. At -40 C that node sees about 1e-20 S. The EN and HOLD shifters of the first release had their inputs high in every enabled bench, so the node was driven there.

With the operating point found, LP THD at ff_wcs fell from -89.6 dBc (CI run of commit 536f51d) to -72.1 dBc (CI run of commit 6d81418), and to -88.5 dBc at code 31, where no segment is off. An off segment's bottom plate floated, so nothing set its DC level. In the simulation it settled near ground, and in silicon it would sit wherever the leakage left it. The switch's drain junction then swung through zero bias with the signal.

## Fix

The biquad's simulations set the ngspice option rshunt=1e12 in signoff/copquad.toml, which puts 1 Tohm from every node to ground. It draws at most 3.6 pA from a node and raised the power-down current at ff_hot from 0.094 to 0.098 uA.

A small NMOS on the complementary bit now shorts each off segment, so its bottom plate sits at the DC level of Z and the junction stays reverse biased by 1.1 V or more. The segment itself couples the plate to Z at the signal frequencies, so the short needs only to hold DC and is weakly on at ss and 3.0 V. LP THD at ff_wcs was then -90.2 dBc (``signoff sim`` of thd at ff_wcs at the commit that added the shorts).
