# Closed loop: the pair's verdict cannot see the loop's gain

## Seen
The transistor pair passes when its half-difference of own phase error stays within 6 ps (20% of the 30 ps offset) of the model's at every cycle. In the model at the parameters that `loop_tran` measured at tt (band 12, trim 19, the pair's start at 0.4028 V), the half-difference with the oscillator's slope scaled by 0.7 leaves the nominal one by at most 5.82 ps, and by 5.69 ps at 1.4, so a loop with 30% less or 40% more gain than the model would still pass. A design estimate at ss puts the crossover near 5.3 MHz at a factor of 0.7, below the bandwidth row, where both lock rows would still pass.

## Cause
Over ten cycles the loop corrects only about 30 ps, and a gain error changes the trajectory by about 1.3 ps (rms over the cycles) for each 0.1 of gain factor, which a tolerance set to catch an inverted or missing answer cannot resolve.

## Fix
`loop_tran` runs the model's pair again with the band's slope scaled by 0.5 to 1.6 about the pair's start, and fits the factor whose half-difference matches the transistor pair's, least squares over the ten cycles with the model linear between factors (`gain_ratio`). A project row holds it within 0.9 to 1.1. A fit at or beyond the ends of the factors, or a record that can't be judged, prints no ratio, so the row fails. The `loop_tran` bench runs at the committed 3 ps step gave 0.978 at tt (band 12) and 1.036 at ff (band 5), each with a residual near 0.3 ps rms, and 0.966 at ss (band 22, residual 0.38 ps, `doc/runs/loop_tran_ss_gain.txt`).
