# Follower trim noise

## Cause

The first follower_trim used 5-transistor OTAs with a 10 uA tail. Their input noise reaches every CFOA as a common follower offset, which LP sees about six times over, across the whole loop bandwidth of several MHz. The noise bench at tt gave 250 uVrms at 27 C and 281 uVrms at 85 C against 250 uVrms, and the trim devices made about half of the noise power.

## Fix

Each OTA now has a 40 uA tail, a weakly inverted pair of 80 um (NMOS) or 160 um (PMOS) by 2 um, and long loads of low gm. The replica halves run at twice the CFOA's current. A 5 pF cap_cmim on each line sets the dominant pole. The noise bench then gave 199 uVrms at 27 C and 221 uVrms at 85 C, for about 130 uA more supply current. The trim still cannot be slowed down, because it must settle within the wake sequence.
