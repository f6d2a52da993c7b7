# pfd: pump switches both off during an edge

## What was seen
With `upb` made by an inverter and `up` by an always-on pass gate, the two crossed near 0.41 V, and `dn` and `dnb` crossed near 0.27 V on the falling edge. Both PMOS steering switches of the pump were off for a few picoseconds at every edge, the source drain node rose from 0.44 V to 0.64 V, and its charge then went into the filter. The net charge at zero phase offset was +0.28 fC a cycle at tt, which is 7 ps of static phase error with no mismatch at all. Skewing the inverter sizes cut the overlap but never moved the crossings far enough, because the PMOS pair needs its gates to cross below about 0.2 V and the NMOS pair above about 0.55 V.

## Cause
At 0.7 V the switches have so little overdrive that any crossing near mid-rail turns both of them off.

## Fix
The drivers are now a cross-coupled NOR pair for `up` and `upb`, which can never both be high, and a cross-coupled NAND pair for `dn` and `dnb`, which can never both be low. Both switches of a pair conduct through every edge. An extra inverter in front of the NAND pair makes the down pulse last exactly as long as the up pulse. The crossings moved to 0.05 and 0.13 V for the up pair and to 0.51 and 0.63 V for the down pair, the source node stays below 0.46 V, and the net charge fell to 0.06 fC (1.5 ps).
