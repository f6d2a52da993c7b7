# Noise bench: the two kick sizes disagreed while the oscillator was still settling

## Seen
At tt, band 12, 4.07 GHz, the kicks at `gp` of 0.1 fC and 0.05 fC gave sensitivities whose rms differed by 13.7%, against the 5% that shows the kicks are small. The ratio of the two sizes' moves drifted from 0.8 at the first kick to 1.4 at the last.

## Cause
The kicks started 6 ns after the start kick, when the period was still falling (245.99 ps from 4 to 4.5 ns, 245.93 ps from 5.5 to 6 ns). The fit through the crossings allows a constant drift of the period but not a decaying one, so the misfit went into the kicks' steps. The same error in picoseconds is twice the share of a half-size kick's move.

## Fix
The kicks start after 12 ns. With that, the two sizes agreed within 2.9% at the same point. The oscillator's `vctl` is also held by its source in the kick runs, because through 10 kohm onto the loop filter a kick's charge coupled into `vctl` and came back over about 130 ns, which the fit also took for drift.
