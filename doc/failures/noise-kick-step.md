# Noise bench: at 200 steps a cycle the kick moves were off by up to 20%

## Seen
At tt, band 6, 3.2 GHz, the kicks at `gp` of 0.1 fC and 0.05 fC differed by 8.8% in rms at a 1.25 ps step (200 steps a cycle at 4 GHz), and single moves by up to 40%. Against a run at 0.5 ps, the moves at 1.25 ps read 10 to 20% high.

## Cause
The phase move of a kick is a few tenths of a picosecond, and the step control picks a different grid after each kick, whose truncation error shifts the crossings by up to 0.1 ps. Kicks without breakpoints (a behavioural Gaussian), a near-fixed grid (a large truncation tolerance) and pairs of opposite kicks did not remove it: the pairs still read 10 to 20% high and their two sizes still differed by up to 20%.

## Fix
The kick runs take a 0.625 ps step, 400 steps a cycle at 4 GHz. There the moves come within 4% of the 0.5 ps run and the two sizes within 10% kick by kick. It doubles the kick runs' CPU time.
