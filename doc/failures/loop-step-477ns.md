# Settling run: a 2 ps step stops just past 477 ns

## Seen
The settling run at tt with a 2 ps maximum step, run once to check the 4 ps step of the bench, stopped with `Timestep too small; time = 4.77596e-07, timestep = 2.5e-24: trouble with node "vlogic"` after 1015 CPU seconds. The same deck at a 4 ps step ran through 783 ns.

## Cause
Not established, but it follows the earlier stops of the whole transistor loop at a 1 ps step just past 238 ns: 238.4 ns is 2^-22 s and 476.8 ns is 2^-21 s, where the spacing of double-precision time values doubles. The ratio of the maximum step to the time of the stop is the same in both, which points at rounding in the step control near an XSPICE event rather than at the circuit. The settling run has many more events than the transistor loop, one at each edge of the stand-in oscillator.

## Fix
The settling run keeps a 4 ps step, whose stop would lie near 954 ns, past the end of the run. The check of the step against 2 ps and 1 ps runs is made over a shorter run that ends before 238 ns, with its judged window at its end.
