# Noise bench: large kicks at the output locked the oscillator to the kick train

## Seen
In the first `noise` run (tt, band 12, `vctl` 0.40 V, 4.07 GHz), 10 fC kicks into `outp` every 12 periods plus a thirtieth moved the crossings by 4.2 to 7.3 ps each, 3% of a period, and every kick from the fifth on landed at the same phase, 0.394 of the cycle. The thirty kicks sampled one point of the sensitivity.

## Cause
Each kick moved the phase by nearly the thirtieth of a period that the spacing added, so the kick train pulled the oscillator until each kick landed where its move cancelled the offset. The output nodes were given ten times the inner nodes' charge on a guess, before any kick had been measured.

## Fix
Each node's charge is set so that its largest move is well under 1% of a period (0.4 fC at `outp`, 0.3 fC at `xp`, 0.1 fC at `gp`, 0.25 fC at `qp`, each under 0.5% at tt and 3.2 GHz), and the bench fails when a move reaches 1%.
