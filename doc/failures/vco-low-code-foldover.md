# vco: lowest bands folded over at the slow corner

## Seen
With a base leg of 6 LSB, the `vco` bench at ss read code 0 at 3.22 to 3.94 GHz, above code 1 (2.86 to 3.45 GHz), and the frequency fell from code 0 to code 3 before it rose. The overlap of the pair 0 and 1 came out at -1.72. Runs read from 3 to 6 ns had hidden it, because the low codes were still drifting there (see the note on slow bias settling).

## Cause
At ss the legs get little gate drive and the base leg was 27 uS. The common-gate devices pull 8 to 12 uA through the legs, which dropped xp to 0.55 V and the outputs to 0.15 V at code 0. In that state the cross-coupled pair is deep in triode, and the oscillator runs in a mode whose frequency rises as the leg conductance falls.

## Fix
The base leg is 10 LSB, and the integrating capacitors went from 65 to 85 fF to bring the bands back down, so the lowest band still reaches below 3.2 GHz at ff.
