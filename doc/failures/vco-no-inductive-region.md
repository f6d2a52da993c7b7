# vco: gyrator without an inductive region

## Seen
The first gyrator had the common-gate device's source on its own output, its drain on the follower's gate node, a triode load on that node and no added capacitor. An AC sweep of the differential output impedance, with the cross-coupled pairs replaced by their DC currents, stayed resistive and then capacitive from 100 MHz to 100 GHz. The phase never went positive at any leg size from 1 to 48 fins.

## Cause
Two things. The gate capacitance of a few ASAP7 fins is a fraction of a femtofarad, so the zero that starts the inductive region (leg conductance over the gate-node capacitance) sits near 100 GHz. And a common-gate device on its own output raises the gate node when the output rises, which with the follower makes a positive loop, a negative resistance rather than an inductance.

## Fix
A 70 fF capacitor is placed across each follower's gate and source, which puts the inductive region around the band, and the common-gate devices are crossed so that each pulls on the gate node of the opposite side. The phase then turns positive and the resonance moves as the square root of the leg conductance.
