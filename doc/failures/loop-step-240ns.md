# Closed loop: every 1 ps run stopped near 240 ns

## Seen
Four transistor runs of the closed loop at a 1 ps maximum step, with different starts, stopped with `Timestep too small` at 239.998, 240.955, 241.252 and again 239.998 ns, each time naming a different node (a tie cell, `iref`, a supply rail). The loop was settling normally up to that point, with no slip. The last accepted points were evenly spaced at 1 ps with nothing switching, and the step collapsed to 1.25e-24 s at the next one.

## Cause
Not established. The deck kept every vector, and the process had grown to 4.5 GB, but saving only the vectors the bench reads (40 MB) left the stop at exactly 239.998 ns. A plain run of the modulator in d_cosim went past 400 ns at 1 ps. Every stop came just past 2^-22 s (238.4 ns), where the spacing of double-precision time values doubles, which points at rounding in the step control rather than at the circuit.

## Fix
The loop runs at a 2 ps maximum step, and the same deck then ran past 250 ns. Against the 1 ps run of the same deck, the loop's own phase error differed by 26 ps at most during the first 100 ns (most of it from the first cycle, where the divider's power-up resolved a little differently) and by 6 ps on average over the last 16 cycles before 230 ns. The deck still saves only what the bench reads.
