# Closed loop: the transistor run at ss starts off the channel and drifts past its own offset

## Seen
In the `loop_tran` bench run at ss with the stand-in runs started from their operating points (band and trim of the bench, channel 16 + 1/3, 2 ps step), the settling run locked (worst 8-cycle mean 1.42 ps), but the ten cycles on transistors did not: started 31.6 ps off at `vctl` 0.3838 V, the loop's own error ran to -72.9 ps by the tenth cycle, and the summed correction, -11.2 fC, had the opposite sign to the starting offset. Every single cycle's charge had the sign of its phase error (0 of 10 wrong), and the count was right.

## Cause
The transistor oscillator ran at 4.0937 GHz before the divider powered up, 0.245% above the stand-in's table at the same `vctl` and above the channel. That is inside the 0.3% to which the `vco` bench's table is held, but at 4 ns a reference cycle it is 10 ps of phase a cycle, which outruns the 30 ps starting offset within three cycles, so the run did not start in lock. At ff the same figure was -0.178% and at tt -0.016%.

## Fix
The transistor run measures its oscillator in its first probe, as before, and where it misses the channel by more than 0.02% it moves `vctl` and the filter's inner node together along the table's local gain, finds the operating points again and probes once more, so that it starts in lock. It prints the shift and the start's error against the channel beside the error against the table.

In the clean-clone CI run of 4550fd7 the start moved by -3.69 mV at ss and +2.53 mV at ff, and was left -0.010% and +0.050% off the channel; at tt the oscillator started 0.019% off and was not moved. The runs locked at all three corners, with 0 of 8, 8 and 9 judged cycles of the wrong sign and net corrections of 0.98, 3.58 and 0.25 fC. At ff one retune left 0.05% and the correction was small; a second step along the gain measured by the first would bring the start closer.
