# vco: fixed-code drift over temperature larger than the fine range

## Seen
At tt, with code 12 held (the band nearest 4.1 GHz) and vctl on the two middle `vset` taps, the frequency moved by +9.7% and +9.3% at -40 C and by -7.9% and -8.7% at 125 C against 25 C. The fine range of that band is 13 to 15% over the same temperatures, so a band chosen cold cannot hold lock once the chip is hot. The runs were the `vco` bench decks with the temperature changed.

## Cause
The leg conductance and the follower's gm both fall with mobility as the chip heats, and the cross-coupled pair current is a fixed copy of `iref`. A larger pair current lowers the frequency here (about 5% for 10% more current), because the frequency falls as the swing grows.

## Fix
None in this version. A rising bias current would make the drift worse. On an earlier version of the circuit, a cross-pair gate bias taken from a resistor divider of vdd, whose current falls with temperature, cut the 125 C drift from -5% to about -2% but left +7% at -40 C. A cross-pair current that falls by about 25% from -40 C to 125 C is the slope that would cancel the drift at mid codes, and it has still to be built and checked against the band rows.

Measured again after the oscillator was scaled tenfold (`make drift`, schematic, tt, tap 1 at 0.359 V, recorded in `doc/runs/vco_drift.txt`): code 12 moves by +5.7% at -40 C and -4.6% at 125 C, the codes that serve 3.2 to 4.8 GHz (6 to 17) by at most +8.0% and -7.1%, and code 31 by +11.6% and -11.3%. The lowest codes move the other way (code 0 -4.7% cold, +7.0% hot). Calibrated at 25 C, every grid channel holds lock to at least 38 C colder (19.2) and 76.5 C hotter (17.75) before it must recalibrate, which loss of lock starts.
