# vco: DC-coupled cross pair starved of headroom

## Seen
With a DC-coupled cross-coupled pair on a 200 uA tail mirror, the supply drew 55 uA instead of about 400 uA. The tail node sat at 18 mV with its mirror in triode, and the oscillator did not start.

## Cause
At 0.7 V the common-gate device's gate-source voltage, the pair's gate-source voltage and the tail's saturation voltage add up to more than the supply. The pair's gate is the opposite output, so it only gets about 0.35 V of drive with the outputs near 0.35 V, which at these densities is a few uA per fin.

## Fix
The pair's gates are AC-coupled through 40 fF and biased from the reference diode through 100 kohm, and the sources go straight to vss. The pair is then a 10 uA per fin mirror of `iref` that also gets the opposite output's swing on its gate, and the outputs sit near 0.3 V.
