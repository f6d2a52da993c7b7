# Loop model: fractional spurs from the modulator's own sequence

## Seen
The `loop_model` bench at tt (`signoff sim signoff/pll.toml loop_model --corner tt --out build/model/tt`, model with the block measurements of the schematic) gives a worst fractional spur of -29.5 dBc against the specification's -35 dBc. Over the fraction grid above 16 the model reads:

| Fraction | Spur (dBc) | Offset (MHz) | Small-signal estimate (dBc) |
|---|---|---|---|
| 1/1024 | -39.3 | 26.60 | -38.8 |
| 1/64 | -34.9 | 52.60 | -34.7 |
| 1/32 | -33.6 | 23.58 | -31.9 |
| 1/16 | -33.7 | 109.23 | -31.7 |
| 1/8 | -31.4 | 31.11 | -30.6 |
| 1/4 | -29.5 | 31.39 | -28.5 |
| 1/2 | -29.9 | 62.36 | -29.2 |

The same bench at ss and ff (`--corner ss`, `--corner ff`, out folders build/model/ss and build/model/ff) gives a worst of -30.8 dBc (1/4, 31.39 MHz) and -28.1 dBc (1/2, 62.64 MHz), with the estimate within 2.3 dB of the model on every fraction. The pump's worst seed is matched within 1.9%, and the same runs with a perfectly straight pump curve (the known-answer parameter file in the tests) give the same lines within 0.5 dB, so the pump is not the cause.

## Cause
The lines are in the modulator's quantization phase itself. Setting the first accumulator's LSB at reset breaks the exact idle tones, but for fractions with a short period the sequence stays nearly periodic for many microseconds, and its lines only drift slowly (the 1/4 line moves from 31.39 to 31.42 MHz over 8 us). The loop passes them to the output through L / (1 + L), and the filter's third pole (R1 with C1 and C2 in series, about 26 MHz) does little at 25 to 60 MHz. The small-signal estimate, which takes the modulator's phase through the closed loop and adds the pump's bend, agrees with the model within 2 dB on every fraction.

## Fix
The modulator now adds one pseudo-random LSB a cycle (a 23-bit LFSR, x^23 + x^18 + 1) to its first accumulator on every fractional channel, which turns the slowly drifting lines into shaped noise. The mean ratio moves by half an LSB, 2^-25 of the reference, which is 7.5 Hz at the output. Rerun on the same tt parameter file (model runs of `bench/loop_model.py`'s fraction grid, the block measurements of the tt run above), the worst line over the grid is -42.2 dBc (1/64, 3.91 MHz, the fraction's own fundamental), and every other fraction lies near -44.5 dBc, which is the shaped noise in one bin of the spectrum. The small-signal estimate agrees within 3 dB.
