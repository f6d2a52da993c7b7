# Noise kicks: the run without charge stopped with a timestep too small

## Seen
At tt, band 6, in a step check of the kick runs at 375 steps a cycle (0.833 ps), the run without charge stopped with "Timestep too small" at 40.26 ns with `vctl` at 0.404 V (blamed on `vctl#branch`) and at 15.14 ns with `vctl` at 0.393 V (blamed on `vload#branch`). The four kicked runs and the half-charge run at 0.404 V ran through. The same run at 200 steps a cycle ran through at 0.404 V. The CI run of 44054d5 had passed the same deck at 0.833 ps at its own lock point.

## Cause
Both stops came at the last breakpoint of a kick source, 2 ps after the kick's start, where the zero-charge run arrives with a full step because nothing moves. The deck carries the divider's first cell and a kit buffer on the output, and the kick runs had the default current and charge tolerances, under which the `mmd` bench had met the same kind of stop at ff (`doc/failures/mmd-bench-ff-timestep.md`). Which kick it hits depends on the kick schedule, so it came and went with the lock point.

## Fix
The kick runs take the divider decks' `abstol=1e-11` and `chgtol=1e-16`. The deck that stopped at 40.26 ns then ran to its end at 0.833 ps with 3% more time points than the stopped run had per nanosecond. The run without charge was later left out of the kick runs, since taking its moves off changed no node's sensitivity by more than 0.8% in rms at 200 steps a cycle, and the tolerances stay for the kicked runs, which arrive at the same breakpoints.
