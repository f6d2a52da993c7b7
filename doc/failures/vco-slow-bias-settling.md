# vco: frequency still drifting when the bench reads it

## Seen
With 6 ns runs read from 3 to 6 ns, a 30 ns run of the same band showed the frequency still rising. At code 0 and tt it read 2.25 GHz from 3 to 6 ns, 2.35 GHz from 10 to 15 ns and 2.39 GHz from 20 to 30 ns. At code 10 the same windows read 3.88, 3.93 and 3.96 GHz. Starting from an `.ic` instead of a current kick gave a different early reading (2.08 GHz at code 0) and the same final one.

## Cause
The cross-coupled gates are AC-coupled through 40 fF and fed through 100 kohm, so their mean level follows the swing with a time constant of several nanoseconds. A bypass capacitor on the reference node did not change the drift, so it is the gate networks themselves. Cutting the feed resistors to 20 or 40 kohm, or the coupling capacitors to 15 fF, settled the frequency within 3 ns but moved every band and made code 0 run above code 1 at ss.

## Fix
Superseded. The cross-pair and second-pair coupling is now 130 fF with 3 kohm, so the gate bias settles within a few nanoseconds, and the bench reads each code only once two windows agree within 0.2% (`vco-gate-bias-drift.md`).
