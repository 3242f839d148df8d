# Operating point with the mode shifter

## Cause

Once the AP_L shifter and mode_gates were added, the operating point of biquad_ac failed with "timestep too small" at ss_cold and -40 C for some resistor lengths of r8 (40.8 um failed where 41.1 um converged), and that of the three-copy ap_toggle bench at ff_wcs. The shifter with its input low holds its backstop node by leakage alone, like the trim shifters of the note on the trim array's operating point, and one more such node made the solution fragile.

## Fix

The biquad's configuration sets rshunt to 100 Gohm instead of 1 Tohm. With it every run of the r8 and XC8 sweep at every corner converged. ap_toggle ramps VDD from zero over its first microsecond, as the wake and start-up benches do, instead of starting from an operating point of three running copies.

The first CI run with these settings (commit e856fa9) still lost the operating point of the loop bench at ff_wcs. That bench is AC alone, so its own deck sets vntol to 100 uV, which converged at every corner with a phase margin of 57.6 to 62.3 degrees (``signoff sim`` of loop at every corner).

With the slower APB stage of the note on the mode-change kick, the operating point of the two-copy biquad_modes bench failed with every node NaN: at ss_bcs and -40 C with 20 um channels in the CI run of commit ccfeda7, and at tt and -40 C with 10 um channels (`signoff sim` of biquad_modes at tt). A transient operating point with the supplies ramped over 10 us (`optran 1 1 1 10n 20u 10u`) failed there too. The bench, AC alone, now takes a vntol of 100 uV, as the loop bench does; with it tt at -40 C converged, and the figures at 27 and 85 C equalled those with 10 uV (LP fo 0.95594 MHz at 27 C).
