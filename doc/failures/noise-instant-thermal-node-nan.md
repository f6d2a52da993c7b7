# noise: one frozen instant's operating point fails on a thermal node

## Seen
`make noise` at tt (12.8, band 6, `vctl` 0.404 V, design trim 17, commit f3c4d00) stopped at the 17th of the oscillator's 30 frozen instants: `instant16: ngspice failed (Warning: singular matrix: check nodes n.xvco.nl4n#t and vvco#branch)`. The deck's first Newton solve ran to NaN at every node, dynamic gmin stepping rescued the next 14 operating points, and the 15th failed through gmin and source stepping, after 188 CPU s against about 3 s for each other instant. `loop_model`, which builds the same decks at its own lock point and trim, had not met it at tt.

## Cause
The frozen-instant deck carried no `.option` line, so no shunt held the transistors' internal thermal nodes (`#t`), whose only other path is the model's thermal conductance. With the tank nodes held at that instant's voltages, Newton's first step from zero drove one of them to NaN, as the pump decks had done before their shunts.

## Fix
The frozen-instant decks of the noise bench and the edge bench take the solver kind `frozen`, 1 Tohm from every node to ground (`bench/spicerun.py`). The failing deck then solves every operating point in 3.5 CPU s, and at the instant before it every noise source's density moves by under 2e-7 of itself (tt, band 6, schematic).

Corner tt, band 6.
