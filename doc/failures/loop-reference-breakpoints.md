# Closed loop: timestep too small on a reference edge

## Seen
The first closed loop on transistors stopped at 63.70 ns with `Timestep too small ... trouble with node "iref"`, 1.5 ps after the start of a falling edge of the reference pulse source. A shorter probe run had stopped the same way on an edge of a second pulse source, and once on its own stop time.

## Cause
A `pulse` source puts a breakpoint on each corner of its waveform. Once the loop is near lock, the PFD and the modulator clock switch within picoseconds of every reference edge, and XSPICE forces the step onto its event times. When an event lands a rounding error away from a source breakpoint the step collapses, as the modulator's own d_cosim note describes for its clock. The `minbreak` of 1 fs that its lines set does not cover it here.

## Fix
The reference source is a behavioural voltage, `vdd/2 (1 + tanh(k cos(2 pi 250 MHz (t - t0))))`, held at one level until its first edge and sharp enough for 20 ps edges (10 to 90%). It has no corners, so it sets no breakpoint, and it still reaches the PFD through 100 ohm and a kit buffer. The stop time of each run is kept off the reference grid.
