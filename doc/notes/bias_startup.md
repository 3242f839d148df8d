# Bias start-up and ready flag

## Cause

Five failures were met while bias_gen was brought up, each on the startup bench.

1. The start-up latch flipped on nets of a few fF and ngspice stopped with 'timestep too small', naming the wrong nodes. Gear, maxord, gmin, rshunt and smaller steps did not help.
2. The start-up detector, a PMOS pull-up against an NMOS on VBN, moves about three times with supply and temperature. With a small detector it tripped above the final current, so at ss_cold on a supply ramp the kick never stopped, the bias settled 20 % high and RDY never rose.
3. Without a latch the start node parked at the inverter threshold with a partial kick, which left a bias offset and no RDY.
4. The beta multiplier has a slow mode of 125 to 140 ns with 2 pF on its lines. A ready timer sized for the slowest case put RDY 0.6 to 1.0 us after EN.
5. Switching the cascode boost and the qualifier off at RDY kicked VBN by 2.4 to 3.5 %, so RDY came before the bias was within 5 %.

## Fix

1. Every internal net of bias_gen carries a 5 fF estimated wire load.
2. The detector is 8 um by 2 um and trips below the kicked current at every corner, 3.6 V and cold included.
3. A hold path keeps the start-up off once it has tripped.
4. The RDY timer is held at about a tenth of its rate by a replica comparator until the bias reaches 63 to 70 % of final, which does not depend on the supply.
5. The boost and the qualifier switch off when the timer reaches about 0.8 V, so the disturbance dies out before RDY.

The startup bench then gave 0.24, 0.46 and 0.18 us at tt, ss_cold and ff_hot, with RDY 230, 242 and 199 ns after the bias was within 5 %. The row bias_rdy_order holds that order.

## Crossings of transistor and passive corners

Three more failures were met at the crossings, on the startup testbench.

6. At ff transistors with wcs passives, 3.6 V and -40 C, the bias never settled. The start-up pull-up was a PMOS with its gate on VBN, cut only by RDY. With a low VBN and a high supply it sourced more than the detector and the hold path could sink at the final current, so START rose again, the kick fired every 0.29 us and reset the ready timer each time. The unit current swung between 8 and 18 uA and RDY stayed low.
7. At ss transistors with bcs passives, 3.0 V and 85 C, RDY rose 5.9 ns before the bias was within 5 %. The cascode boost and the qualifier still switched off at a fixed timer level, and with the smaller bcs timer capacitor their charge kick landed too close to RDY.
8. RDY watched only bias_gen's own lines. The trimmed VBN and VBP of follower_trim, and VBPC with its real load of about 2.1 pF, settled after RDY.

The pull-up is now a stack of four PMOS, 20 um long each, with their gates on VSS. It passes 0.3 to 0.7 uA whatever VBN does, against a detector of half a unit sink that takes 4 uA or more once the core runs, so START stays low at every pairing. The boost is gone. Each cascode generator runs at two units (20 uA), which slews the full cascode load without help, and the qualifier stays on while EN is high, so nothing switches between the kick and RDY. The startup testbench now runs two whole copquad copies, so each line carries its real load, and counts the bias as within 5 % only when the unit currents of the trimmed VBN and VBP are within 5 % and both cascode lines within 5 mV.

With the old 0.94 pF ready timer RDY still came after every line, but by only 23 ns at ff, 3.0 V and 85 C, where VBPC settles last, and by 59 ns at ss_bcs, 3.0 V and 85 C. The timer capacitor is now 1.05 pF. This moves RDY at ss_cold from 0.85 to 0.93 us after EN and wake settling there from 2.42 to 2.50 us (2.78 us with 15 hold cycles).

The table below gives the startup testbench with the 1.05 pF timer (bias within 5 % on every line, worst of the enable step and the supply ramp, and RDY after it).

| Corner | Supply and temperature | Start-up | RDY after the bias |
|---|---|---|---|
| tt | 3.3 V, 27 C | 0.41 us | 227 ns |
| ss_cold | 3.0 V, -40 C | 0.65 us | 263 ns |
| ss_cold | 3.0 V, 85 C | 0.68 us | 279 ns |
| ss_cold | 3.6 V, -40 C | 0.51 us | 388 ns |
| ff_hot | 3.6 V, 85 C | 0.48 us | 160 ns |
| ff_hot | 3.0 V, 85 C | 0.63 us | 63 ns |
| ff_hot | 3.6 V, -40 C | 0.36 us | 191 ns |
| ss_bcs | 3.0 V, 85 C | 0.70 us | 99 ns |
| ss_bcs | 3.6 V, -40 C | 0.39 us | 174 ns |
| ff_wcs | 3.6 V, -40 C | 0.46 us | 421 ns |
| ff_wcs | 3.0 V, 85 C | 0.61 us | 294 ns |

The timer was later cut to 0.91 pF, with VBPC's generator at three units, so that the wake-up meets 3 us at the slow corner and 85 C (note on the wake-up at the slow corner and 85 C).
