# mmd testbench: simulation crawled at femtosecond steps

## What was seen

A 2 ns run of the divider with its five ratio bits driven through `BUFx2_ASAP7_75t_L` cells had not finished after a minute, while the same four cells chained without the buffers ran 2 ns in 1.5 s. The step fell to a few femtoseconds at every clock edge and about one time point in seven was rejected.

## Cause

A kit buffer with its input held low makes Newton iterate many times at the default current tolerance of 1 pA. One such buffer slowed the run four times. With three of the five bits low (ratio 9) the run slowed more than thirty times. The divider itself was not involved.

## Fix

The testbench sets `abstol=1e-11` (10 pA). That is well under the leakage of a single fin that the keepers in `div23` hold against, and it brought the iteration count back to that of the chain without buffers. Any deck that drives the divider through kit buffers, including the closed loop, will need the same option.
