# loop_tran: transistor pair stops on a timestep at ss with the passives at 0.85

## Seen
With the bias's gate filter taken out, the crossing run of `loop_tran` at ss with the passives at 0.85 finished its settling run (steady offset −1.05 ps, worst 8-cycle mean +2.35 ps) and then stopped in the transistor pair's deck that starts ahead, 54.66 ns in, with a timestep too small on the PFD's supply node `vdd_pfd` (`make cross-loop_tran.ss_passives`, commit d2c844d, schematic). The same crossing with the filter in place ran through and locked, with a gain ratio of 1.080 and 18.82% against the model (commit fa24718).

## Cause
Not established. The two runs differ only in the bias's gate filter, which carries no DC current, so the stop is a numerical one in a deck that ran before, at a PFD edge late in the ten cycles.

## Fix
Open. The crossing stays on the pending list, and the deck kept from the run is the place to start.
