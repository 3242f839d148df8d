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
