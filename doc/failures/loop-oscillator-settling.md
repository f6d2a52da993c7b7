# Closed loop: oscillator drifts after power-up

## Seen
After a power-up from zero, the oscillator ran at 4.06 GHz at 2 ns and at 4.61 GHz at 25 ns with `vctl` held at 0.40 V, a drift of 13%. With the divider powered 8 ns after the rest, the loop started far from the frequency that the preset was computed for.

## Cause
The oscillator's cross-coupled and Q-restoring pairs are biased through 100 kohm feeds behind 40 fF coupling capacitors, which charge up over tens of nanoseconds after a power-up. The oscillator bench starts from its operating point, where those nodes already sit at their DC values, so its table holds the settled frequency.

## Fix
The loop no longer powers up from zero. It starts from the oscillator's own operating point at the preset (see the operating-point note), so the coupled gates begin at their DC values and the frequency matches the bench's table from the first cycle.
