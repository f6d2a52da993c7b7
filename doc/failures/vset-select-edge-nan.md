# vset: transient aborts on a select edge

## What was seen
The first settling run of `vset` into the loop filter stopped with "Timestep too small" about 0.3 ns into the first edge of `s0`, and `set ngdebug` showed every node going NaN. The node that ngspice named ("iref", later a node inside a kit buffer) had nothing to do with it. Removing single transistors only moved the abort to the next select edge.

## Cause
The BSIM-CMG model compiled through OSDI has no voltage limiting, so a Newton iterate that lands far from the solution returns NaN. With a maximum step of 200 ps or 1 ns the predictor overshoots on the fast select edge and the run never recovers, however small the step becomes afterwards. The same happens at the operating point when an ideal current source feeds a diode node, and there ngspice recovers through gmin stepping.

## Fix
The circuit was not changed. Every transient that contains `vset` caps the step at 20 ps, and the pump bench does so in its settling deck. The runs at 20 ps and below finish at every corner.
