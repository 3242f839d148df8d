# Unknown state after reset of the sequencer

## Cause

The reset test watched only the three outputs. In a copy of the test with hold_cycles left unknown after the release, the sequencer sat in HOLD with an unknown count while bias_en, hold and ready read as known, and unknown_outputs stayed 0. A flop left out of the reset passes the same way as long as no output depends on it.

## Fix

tb/copquad_seq_reset_tb.sv runs a second sequencer on the same clock and stimulus with every input known. Where the first sees an unknown input, the second sees en and bias_rdy low, hold_cycles at 15 and rst_n high. From its reset at power-up to the end of the test, every flop of the second sequencer (en_sync, rdy_sync, state, count and the three outputs) is sampled once a nanosecond, and scripts/logic.py prints the samples with any unknown or floating bit as logic.unknown_state. The row logic_reset_state holds it at 0, beside the locked row on the outputs. An unknown input can still leave state unknown in the first sequencer, and that is the stimulus's fault, not the design's.

The RTL resets every flop, so it was not changed. The table below gives the samples that the test counts with one reset assignment taken out of a copy of the RTL (tests/test_logic.py). In each case the outputs of both sequencers read as known.

| Flop without reset | unknown_state | Unknown until |
|---|---|---|
| count (tests/cases/logic/count_without_reset.patch) | 909 | its first load, at 920 ns |
| en_sync or rdy_sync | 309 | the second edge after the release, at 320 ns |
| state | 269 | the first edge after the release, at 280 ns |

Run build/logic_final (`signoff sim signoff/copquad.toml logic --corner tt`) gave 0 for unknown_state, unknown_outputs and failures.
