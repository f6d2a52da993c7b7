# vco bench: over its CPU budget once the oscillator is run as the loop builds it

## Seen
With the oscillator fed from `bias`, `vctl` from `vset` with the loop filter, and the first `div23` cell and a kit buffer on the clock, the bench took 501 CPU seconds at tt and 577 to 580 at ss on this machine, under a load of 6 to 8 on its 8 cores, against an architecture budget of 5 minutes a corner and a hard cap of 8. A deck costs about 0.75 CPU seconds a simulated nanosecond at a 3 ps step, three times the oscillator and `bias` alone, because the divider cell, `vset`, `cml2cmos` and the buffer hold two thirds of the 135 devices. In the first ss runs 18 to 26 codes had to be run again for longer, most of them code 0 read straight after the kick.

## Cause
The bench reads 128 codes and taps and 60 more under the ten mismatch seeds. Each reading needs the code's settling and two windows of two periods, about 2.5 ns at the lowest frequencies, and the 4 ps step that would cut a quarter of the time stops the ff decks (see the note on the timestep).

## Fix
Partial. Each tap runs all 32 codes in one ngspice process from the highest code down, so the kick falls on a fast code and the lowest codes settle from a running oscillator. Each code gets settling cycles by the number of band bits its step changes, the oscillator's gate bias settles within a few nanoseconds instead of tens, the solver's relative tolerance is 0.2%, and the seeds run side by side. The budget is still exceeded; a lighter stand-in for the divider load is not allowed, so what remains is a shorter settling after multi-bit steps in the circuit, or the 4 ps step once the ff failure is understood.
