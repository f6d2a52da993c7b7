# Noise bench: at ff the kick sizes disagreed because the crossings wandered

## Seen
At ff (band 1, `vctl` 0.401 V, 3.19 GHz) the kicks at `gp` of 0.1 and 0.05 fC differed by 10.2% in rms, where tt and ss agreed within 3% and 0.5%. The fit through the crossings left 0.022 ps rms, five times the tt figure, and the ratio of the two sizes' moves drifted from 2.0 to 0.45 over the thirty kicks.

## Cause
A run without charge, at the same step, wandered by 0.06 ps rms about a smooth line, in blocks of about 10 ns, at the oscillator decks' relative tolerance of 0.2% and at the default of 0.1%. A 0.05 fC kick moves the crossings by 0.2 to 0.5 ps there, so the wander showed as a share of each move.

## Fix
The kick runs take their own option set with a relative tolerance of 1e-4, under which the run without charge wandered by 0.007 ps for 6% more CPU time, since the step is set by the maximum step. A run without charge also goes with every set of kicks, at the same kick times, and its moves come off every kicked run's, so a slow drift of the oscillator cannot pass for a kick.

With the tolerance fixed, the same ff point still missed at 22.6%: the kicks at `gp` each delayed the phase by about 0.9 ps, so thirty kicks of one sign drifted 9% of a period against their schedule, and the period taken from the 2 ps table was 0.26% short, which over the ten periods between kicks cancelled most of the thirtieth that each kick was meant to advance. The kicks sampled only 0.21 to 0.42 of the cycle. The kicks now alternate in sign, and their spacing comes from a run without kicks at the kick runs' own step. At the same point they then spread over the whole cycle and the two sizes agree within 0.2%.
