# Pump curve: timestep too small after a source corner at ss

## Seen
With every net at 0.30 fF at ss, and at ss with the passives at 0.85, the worst seed's curve deck stopped with a timestep too small at 34.35 ns under the pump options and under the damped retry. `loop_model` then printed none of its rows (`make wireload` of 70f24e6 and the crossing run of `loop_model` at ss_passives). The worst seed is 4 with doubled wire loads and 9 with the small passives. The node that the log blamed changed from one variant of the deck to the next: the window point's source (`vpoint0#branch`), the low pin's source (`vlo#branch`) and the pump's sense source (`v.x0.vsense#branch`).

## Cause
The stop is tied to a breakpoint. 34.35 ns is the corner where the divider-side PWL source starts its rising edge in the eighth curve cycle (offset −150 ps). That part of the cycle is quiet: the PFD reset 1.8 ns earlier and the pump current is below 1 nA. The last accepted point is the corner itself, and ngspice restarts there with a short first-order step that never converges. When every source edge was moved by 0.7 ps, the stop moved with it to 34.3507 ns. A 10 pA current tolerance only moved the failure to the sense source. A 1 nF window point behind 10 ohm ran through with doubled loads but still failed with the small passives. We did not find why Newton fails on that one step.

Sources without breakpoints remove the restart. With smooth sources, each edge a tanh in time with the midpoint and the maximum slope of the 20 ps ramp it replaces, both failing decks ran through under the pump options. The same smooth deck stopped at ff and at ff with the passives at 1.15, at the reference inverter's output (54.6 and 42.5 ns), where the pulse sources run through. Neither source shape is safe at every corner. Gear ran through every deck that we tried.

## Fix
A curve deck that stops with a timestep too small now runs again along four paths, and only that failure moves it on:

| Path | Sources | Options |
|---|---|---|
| 0 | pulse | pump |
| 1 | pulse | pump retry (xmu 0.49) |
| 2 | smooth | pump |
| 3 | pulse | pump gear |

Gear is last because at tt it reads the curve 0.030 fC low on average against a 1 ps trapezoidal run, where the trapezoidal rule at 4 ps is within 0.024 fC. At tt, ss and ff the curve still comes from path 0, so those figures do not move. `pump_curve_retried` prints the path's number.

At tt (seed 4) the smooth and pulse decks at a 1 ps step agree within 0.0008 fC, so the source shape does not change the curve. At 4 ps the smooth deck is within 0.029 fC of the 1 ps pulse deck. At ss with 0.30 fF and with the passives at 0.85, the smooth deck (path 2) and the Gear deck agree within 0.038 and 0.027 fC. At ss the smooth and pulse decks agree within 0.009 fC. The figures come from the schematic, with the worst-seed netlists of `pump.run_curve` at each corner and decks made by `pump.curve_deck` on commit cd421b5, run by hand as recorded in doc/runs/pump_curve_paths.txt.

In the `loop_model` runs that followed on cd421b5 (schematic, doc/runs/slow_corner_wireload.txt), the worst seed's curve came from path 2 at ss with 0.30 fF and at ss with the passives at 0.85, after two stops of about 10 CPU s each. With 0.30 fF every row that `loop_model` judges at ss has its figure and is met:

| Row | ss, 0.30 fF |
|---|---|
| phase margin | 55.2 deg |
| crossover | 7.87 to 8.09 MHz |
| calibration failures | 0 |
| fractional spur | −45.1 dBc |
| lock time | 55.7 us |

With the passives at 0.85 the bench now gets past the curve, and misses two rows on the design: the channel 12 + 4/5 finds no band (calibration 1), and 13 + 1/2 on band 0 crosses over at 10.18 MHz against 10 MHz. The nominal curve of the same `loop_tran` run at ss with 0.30 fF ran through on path 0.
