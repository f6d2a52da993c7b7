# pump curve: timestep too small with fast transistors and high passives

## Seen
At the ff_passives crossing (ff, -40 C, 0.735 V, rfac and cfac at 1.15), the curve deck stopped with "Timestep too small" at 14.11 ns, blamed on the gate node inside the tie-high cell that holds the pump's top code bit. The deck is the worst mismatch seed's charge-against-offset run (seed 3), which both the `pump` and the `loop_model` bench run, so both benches failed there and printed none of their rows: reference spur, static phase error, phase margin, bandwidth, calibration and fractional spur are unmeasured at this crossing. 14.11 ns is a falling corner of the divider-side source. The band, divider and oscillator rows do not depend on this deck. Records: the crossing runs of `pump` and `loop_model` at ff_passives.

## Cause
Numerical, not yet pinned down. The failed deck, run again by hand from the run's folder, stops at the same time. It runs through unchanged but for any one of: the default charge tolerance in place of 0.1 fC, a 2 ps step in place of 4 ps, Gear in place of trapezoidal integration, the netlist without mismatch, or seed 1's netlist. The 0.1 fC tolerance was set because the same deck stopped at ss without it, as the pump deck options record, so neither setting is safe at both ends.

## Fix
Open. The benches were not changed. A retry of a failed curve run along a second solver path, as the oscillator bench does for its operating point, would carry both corners, but it has to be judged against the curve it reads at the other corners first.
