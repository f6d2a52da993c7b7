# vco: lowest band above 3.2 GHz at the fast corner

## Seen
With the legs switched between vdd and vss, the bands ran from 2.48 to 8.88 GHz at tt, 2.04 to 5.78 GHz at ss (125 C, 0.665 V) and 4.18 to 13.4 GHz at ff (-40 C, 0.735 V). At ff the lowest frequency of code 0 was 4.18 GHz, so 3.2 to 4.18 GHz had no band. The ss to ff ratio was 2.05 at code 0 and 2.3 at code 31, more than 32 codes can span while each step stays under half the fine range.

## Cause
The frequency goes as the square root of the leg conductance times the follower's gm over the two capacitances. With the leg gates at vss, the leg conductance follows the supply, the threshold and the mobility together, and at ff all three raise it while the capacitors are 15% smaller.

## Fix
A selected leg's gate is pulled to vb1, one long PMOS diode drop below vdd at 10 uA from `iref`, instead of to vss. The leg conductance then depends much less on the supply and the threshold. With the later base-leg and capacitor changes, code 0 spans 2.22 to 2.73 GHz at tt, 2.25 to 2.69 GHz at ss and 3.03 to 3.76 GHz at ff, so the ss to ff spread of the lowest band is 1.35 times, and code 31 reaches 5.51 GHz at ss.
