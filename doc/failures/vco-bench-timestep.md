# vco bench: timestep too small at 4 ps at the fast corner

## Seen
Every bench deck at ff with a 4 ps maximum step stopped with "timestep too small" (the step collapsing to 5e-24 s), at times from 1.9 to 9.5 ns that moved with the options and the codes run. The node named was `iref` or a band bit, whichever came first in the matrix. A maximum step of 3.9 ps, `method=gear`, `xmu=0.4`, an `rshunt` of 1 Tohm and a capacitor on `iref` all failed the same way. The same decks ran at tt and ss, and at ff with 3 ps.

## Cause
Not found. The collapse is abrupt rather than a slow shrinking of the step, which points at a model evaluation that Newton cannot converge at that step, not at the circuit.

## Fix
Coverage and overlap are read at 3 ps at every corner, which reads up to 0.23% high against 1 ps at tt (see the run record of the step check). The table for the loop's preset is read at 2 ps as before.
