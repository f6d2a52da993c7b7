# vco bench: no operating point with the divider cell on clkout

## Seen
With the first `div23` cell and a kit buffer on the `cml2cmos` output, the deck's operating point failed on every path the bench tries: gmin stepping ended in a singular matrix at `xbuf.ap` or `iref`, and source stepping in "Transient op failed, timestep too small".

## Cause
The divider cell's flip-flops hold their state with keepers, so at DC it has many stable states, as in the divider bench.

## Fix
The divider cell and the buffer run on their own supply, which ramps from 0 V to `vdd` in 100 ps, so their operating point is the trivial one and they fall into a state during the ramp.
