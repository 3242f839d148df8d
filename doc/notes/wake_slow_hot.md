# Wake-up at the slow corner and 85 C

## Cause

The wake rows ran each corner at its own temperature, and en rose 0.5 us after the supply ramp. At ss transistors with wcs passives, 3.0 V and 85 C, LP fo is lowest and Q highest (0.766 MHz and 0.828 at code 17, `signoff sim` of biquad_ac on commit 3fe33cf). The row wake_slow_hot wakes the filter there 40 us after the supply ramp, with en 2.5 ns after a clock edge, and read 3.041 us on commit ab376df. RDY came 0.935 us and the release 1.358 us after en, and LP then took 1.68 us to stay within 3 mV.

The LP step response at that corner, computed from the AC response of the same biquad_ac run, overshoots by 9.9 % and then by 1.03 % of the step. A plain second order with Q 0.828 gives 9.3 % and 0.86 %, and the difference comes from the zeros that the integrators' leads put into LP. The second overshoot is outside the 1 % band and peaks about 1.6 us after the release, so every phase of en missed 3 us. Over the ten mismatch samples of that run the second overshoot spans 0.95 to 1.12 %.

The release waits for RDY. bias_gen's ready timer charges 1.05 pF of cap_cmim from a copy of the bias current, so its delay follows C/I, which is about 1.6 times longer with wcs passives than with bcs passives, while the bias lines settle only about 1.3 times slower there. A scratch copy of the startup testbench that also writes every line, run at the eleven corners and crossings of the startup rows, gave the figures below (enable step, ns after EN).

| Corner | Last line | Line within 5 % | RDY | Margin |
|---|---|---|---|---|
| ss_cold, 85 C | trimmed VBP | 528 | 804 | 276 |
| ff_hot, 3.0 V | VBPC | 415 | 482 | 67 |
| ss_bcs | VBPC | 452 | 584 | 132 |
| tt | VBPC | 451 | 674 | 223 |

VBPC starts from its power-down clamp at VDD and is slewed down by the 20 uA of its generator, so at the bcs corners it settled last and held the timer long.

## Fix

VBPC's generator runs at three units (30 uA), its sink as three unit devices and its diode and triode devices scaled with it in fingers of 10 um or less, so VBPC now settles before the trimmed lines after an enable. The timer capacitor is then cut from 1.05 to 0.91 pF. The same scratch testbench, with the first form of the generator below, gave RDY 86 ns or more after the last line at every corner and crossing, with the supply ramp at ff_hot and 3.0 V the least, and 662 ns after EN at ss_cold and 85 C. In the CI run of commit a5b7346, with the final form of the generator below, wake_slow_hot read 2.870 us, with RDY 0.790 us and the release 1.198 us after en, and the startup rows put RDY 83 ns or more after the last line (ff_hot at 3.0 V). The added 10 uA a unit raised the power at ff_hot, 3.6 V and 85 C from 3.75 to 3.80 mW (CI runs of commits 53e8a37 and a5b7346).

Two steps of the search were not kept.

| Variant | Least RDY margin | RDY at ss_cold, 85 C | Result |
|---|---|---|---|
| VBPC generator at four units, 0.95 pF | 101 ns | 669 ns | margins within 15 ns of three units for twice the added current, 3.85 mW at ff_hot |
| three units, 0.95 pF | 102 ns | 688 ns | wake_slow_hot 2.913 us, 87 ns inside the limit |
| three units, 0.91 pF | 86 ns | 662 ns | kept |

The VBPC level moved by 2 to 4 mV over the corners, and the rejection of VDD at LP at 1 MHz at ss_bcs read 29.41 dB with the four-unit generator, as before the change.

The first form of the change split the sink into three fingers of one device (ng=3). With it the operating point of biquad_modes failed at ss_cold and -40 C in the CI run of commit 041feef ("Transient op failed, timestep too small"), which left the all-pass rows and the model bench at ss_cold without figures. The same circuit with the sink as one 30 um finger failed at ff_wcs and -40 C instead, and with three separate unit devices, as the beta multiplier's M2 units are written, every corner and temperature of biquad_modes converged (`signoff sim` of biquad_modes at every corner). The two-copy biquad_modes bench has converged only narrowly since the note on the operating point with the mode shifter, and a small change anywhere in the circuit can flip it.

The settling script takes LP's final value from the last 2 % of the record. In the 45 us record of wake_slow_hot that window lies 3.6 to 4.5 us after en and holds the third lobe of the ringing, so the final value reads 0.14 mV below the value that LP holds 15 us after en (scratch run of the row's deck, extended). The figure is therefore a little pessimistic, and the script was left as it is.
