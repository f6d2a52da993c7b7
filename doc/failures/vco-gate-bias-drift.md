# vco: frequency drifting for tens of nanoseconds after start

## Seen
Fed from `bias` and loaded as in `pll_core`, at ss, band 17, tap 2 (`vctl` 0.426 V), the oscillator read 4.19 GHz in its first nanoseconds, 3.96 GHz at 6 ns, 3.83 GHz at 18 ns and 3.786 GHz at 37 ns, still falling. The mean of the cross-coupled gate `gp` fell from 14 mV above `ivco` to 0.2 mV above it over the same time, while the swing stayed within 2%.

## Cause
The cross-coupled gates were coupled through 40 fF and fed through 100 kohm. As the swing grows in the first nanosecond, the gate keeps its charge while its capacitance changes with the swing, so its mean level jumps and then relaxes through the 100 kohm with a time constant near 9 ns. The second pair's 40 fF and 100 kohm drift the same way. This oscillator's frequency follows the pair current closely, so the drift showed as a 10% fall of frequency.

## Fix
The coupling capacitors are a third and the feeds 30% of the old values (130 fF and 3 kohm after the tenfold impedance scaling, against 400 fF and 10 kohm), which puts the gates' time constant under half a nanosecond. The weaker coupling raised every band by about 40%, so the integrating capacitors went up to bring them back down. At ss, band 22, tap 2 (0.421 V, 4.19 GHz) the bench's reading, taken a few nanoseconds after the step from band 23, is within 0.04% of a 100 ns run of the same deck (see the run record of the settling check).
