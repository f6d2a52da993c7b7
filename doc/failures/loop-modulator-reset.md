# Settling run: the modulator's sequence was not the model's

## Seen
The settling run at tt (stand-in divider powered up at 10 ns) counted `ratio_errors = 2`, so the lock verdict failed. The divider counted 16, 17, 16 where the modulator's model asks 17, 14, 19, the first time the sequence leaves 16 and 17. With the ratio bits saved, the bits themselves read 0 until the first divider edge and then 16, 16, 17, 16, 16, 17, 16, 16, 17, 16, the sequence of an undithered MASH.

## Cause
`mash3` resets on a falling `rst_n`, and d_cosim evaluates the Verilator model only when an input changes. The reset source started low at time zero, so no falling edge ever reached the model. Its accumulators kept their power-on zeros instead of the dither bit, and its outputs stayed at 0 until the first clock. The d_cosim test of the modulator passed because its clock runs while reset is held, which evaluates the model. The loop's divider gives its first edge only at 10 ns, after the release.

## Fix
`cosim.mash_lines` starts the reset high and pulls it low 20 ps later, then releases it as before. The ratio bits then read 16 during reset, and the counted sequence after the power-up cycle matches `mash.ratios` exactly.
