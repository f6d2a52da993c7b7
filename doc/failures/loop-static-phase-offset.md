# Closed loop: the settling run's mean phase error sits at the edge of the lock limit

## Seen
With the stand-in runs started from their operating points, the `loop_tran` bench run at ff (band 6, trim 20, 4 ps step, channel 16 + 1/3) settled with a mean loop error of -4.20 ps over its 32 judged cycles and a worst 8-cycle mean of -5.38 ps against the limit of 5 ps, so the 8-cycle mean first stayed inside 5 ps only at 752 ns, after its judged window opened at 640 ns. The earlier runs at tt and ss sat at -3.0 ps and -4.9 ps. The loop model, with the same start, settles at +2.5 ps at ff.

## Cause
The PFD and pump deliver a net charge at zero phase offset. The nominal static deck of the `pump` bench, run by hand at the loop's control voltages, gives +1.7 ps of phase at tt (0.404 V), +4.2 ps at ss (0.384 V) and +3.0 ps at ff (0.391 V): the up pulse carries more charge than the down pulse, so the loop settles with the divider edge early by that much, and about 1 ps more from the modulator's phase swing through the pump's curve. The static phase row (50 ps, over the mismatch seeds and the whole window) passes easily; the lock verdict's 8-cycle mean of 5 ps does not leave room for it. The model's pump is the worst mismatch seed (+1.9% up against down), which turns its offset the other way.

## Fix
The inverter that delays `dn` in the PFD has a 60 nm PMOS in place of 20 nm, so `dn` ends later. By the same hand runs the static phase at the loop's control voltages becomes -1.4 ps at tt, -0.2 ps at ss and +1.4 ps at ff. Across the whole window it runs from +5.2 ps to -7.4 ps (it ran from +8.9 ps to -4.7 ps before), and the `pump` bench at tt gives 16.6 ps for the static phase row against 13.1 ps before.

In the clean-clone CI run of 4550fd7 the settling runs locked at every corner, with mean loop errors over the judged cycles of 0.31 ps at tt, 0.20 ps at ss and -2.20 ps at ff, and worst 8-cycle means of 1.99, 1.42 and -3.38 ps.
