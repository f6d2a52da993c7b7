# noise: one frozen instant's operating point fails on the 20 nm bias

## Seen
`loop_model` at tt, on the loop with every gate at 20 nm and the lock point taken as the filter's settled voltage, stopped at the tenth of the oscillator's 30 frozen instants at 12.8 (band 8, `vctl` 0.410 V): `noise_n12_8_instant09: ngspice failed (Warning: singular matrix: check nodes xbias.pgate and vb2#branch)`. The deck's operating point failed through dynamic gmin stepping, true gmin stepping, source stepping and the transient operating point, after 158 CPU s against about 3 s for each other instant. At the lock point printed before (0.412 V) the same instant had solved.

## Cause
Dynamic gmin stepping in ngspice divides gmin by 10 at each step. The deck's first failure named the bias's PMOS mirror gate (`xbias.pgate`), and every node of the bias and the oscillator ran to NaN. Which step sent it there was not traced. It is a failure of the solver's path rather than of the circuit: the same deck with gentler steps finds an operating point, and on the instant before it the gentler steps leave every gain and density as it was, within the bounds below.

## Fix
The frozen-instant decks' solver kind `frozen` now also sets `gminfactor=3` (`bench/spicerun.py`). The failing deck then solves every operating point in 1.9 CPU s. The instant before it was run both ways, and each of its 31 node gains moved by under 2e-9 of the largest. Every noise source's density over 1e-10 of their sum moved by under 1e-8 of itself.

Corner tt, band 8.
