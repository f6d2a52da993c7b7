# mmd testbench: timestep too small at ff

## What was seen

At ff the `mmd` bench stopped with "Timestep too small", blamed on an inner node of the kit inverter that squares the input clock, while the same decks ran through at tt and ss. It struck the late run with PWL ratio bits, then the early run once the bits were smooth tanh steps, with the input clock from a sinusoid, from a tanh train and from a pulse. The same deck failed at the same time with `itl4=50`, `rshunt=1e12`, `vntol=1e-5`, `trtol=3`, `abstol=1e-10`, `gmin=1e-15` and KLU, and Gear failed earlier.

## Cause

In every failure the last accepted step carried the output of a ratio bit's kit buffer by 0.4 V in one step of 3.79 ps, the maximum, and the step after it failed at any size. The nodes of the kit's extracted cells hold well under 1 fC, so at the default charge tolerance of 10 fC the truncation error never shortens the step through such an edge. At ff the buffer's edge came together with an edge of the clock inverter.

## Fix

The divider's solver options set `chgtol=1e-16` (0.1 fC), so the step follows the edges of the fF nodes. The failing deck then ran through, the bench passed at ff, and a tt run took 2% more time points. With the sinusoidal input the run still failed at ff after 2 ns, so the input clock is a pulse through two kit inverters again. The bits stay tanh steps, which set no breakpoint.
