Outputs of signoff sim, one a file. cfoa_met.txt and powerdown_mixed.txt are
cfoa and powerdown runs; biquad_typical_missed.txt is the biquad_ac run at ss,
3.0 V and 85 C of scripts/crossings.py, in which only main_typical missed, and
biquad_notch_missed.txt is the same output with notch_depth changed to a miss.
