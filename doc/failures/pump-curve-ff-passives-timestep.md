# pump curve: timestep too small with fast transistors and high passives

## Seen
At the ff_passives crossing (ff, -40 C, 0.735 V, rfac and cfac at 1.15), the curve deck stopped with "Timestep too small" at 14.11 ns, blamed on the gate node inside the tie-high cell that holds the pump's top code bit. The deck is the worst mismatch seed's charge-against-offset run (seed 3), which both the `pump` and the `loop_model` bench run, so both benches failed there and printed none of their rows: reference spur, static phase error, phase margin, bandwidth, calibration and fractional spur are unmeasured at this crossing. 14.11 ns is a falling corner of the divider-side source. The band, divider and oscillator rows do not depend on this deck. Records: the crossing runs of `pump` and `loop_model` at ff_passives.

## Cause
Numerical. The failed deck, run again by hand, stops at the same time. It runs through unchanged but for any one of: the default charge tolerance in place of 0.1 fC, a 2 ps step in place of 4 ps, Gear in place of trapezoidal integration, the netlist without mismatch, or seed 1's netlist. The 0.1 fC tolerance was set because the same deck stopped at ss without it, as the pump deck options record, so neither setting is safe at both ends.

Read step by step, the run shows what goes wrong. From the start the PFD's ref and fb inputs ring point to point by 20 uV at the full 4 ps step, the undamped oscillation that the trapezoidal rule leaves on stiff nodes. At 14.100 ns the divider-side source starts its 20 ps edge, the step grows back from 0.16 ps to 4 ps, and in the step that ends at 14.1131 ns the divider-side inverter's output (fb) falls from 0.716 V to 0.217 V. That step is accepted, and the next one is cut to 5e-24 s at the tie-high cell's gate node. Whether the inverter switches inside one full step depends on where the edge lands among the time points, which is why seed 1, the nominal netlist or a finer step all run through.

## Fix
The curve deck now runs once more under a second option set when, and only when, it stops with a timestep too small. The second set is the pump options with the trapezoidal rule damped (xmu 0.49). A second failure still fails the bench. At the ff_passives crossing the first run stops as before and the second runs through, and `loop_model` meets every row it judges there (schematic, doc/runs/cross_loop_model_ff_passives.txt):

| Row | Figure |
|---|---|
| phase margin | 55.9 deg |
| crossover | 6.94 to 7.21 MHz |
| calibration failures | 0 |
| fractional spur | -45.1 dBc |
| lock time | 55.8 us |

The integrated jitter is judged at tt only and is not printed at a crossing, as at the other three. Where both paths run, the second path's curve lies within 0.008 fC (0.21 ps) of the first at tt, 0.004 fC at ss and 0.032 fC (0.84 ps) at ff, against the 0.022 fC that the 4 ps step moves the curve from a 1 ps run at tt (schematic, doc/runs/pump_curve_retry.txt and doc/runs/pump_step_check.txt). At ff_passives the second path's curve lies within 0.035 fC (0.93 ps) of a 1 ps run of the same deck, made by hand and noted in the same record. The pump options are unchanged, and the deck ran through on its first path at tt, ss and ff (the same record) and at the three other crossings (their `loop_model` crossing runs), so the retry costs CPU only where it is taken (26 s more at ff_passives, where the first run stopped after 5 s).

The `pump` bench no longer runs this deck. At the ff_passives crossing it meets the static phase row (16.6 ps against 50 ps) and prints no reference spur, because that row is bound at ss only (schematic, the crossing run of `pump` at ff_passives, doc/runs/cross_pump_ff_passives.txt).
