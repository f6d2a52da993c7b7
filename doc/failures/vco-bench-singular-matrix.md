# vco bench: runs stopped by a singular-matrix warning

## Seen
Some runs of the `vco` bench ended the whole bench with "singular matrix: check nodes xvco.s3 and vvco#branch", or the same with another bit inverter's output, a bench tie node (`b4`), a cross-coupled gate (`xvco.gp`, `xvco.gn`) or a device's internal thermal node. It hit a different band and tap at each corner and in each version of the circuit. A check of the starting operating point alone, over all 128 runs at tt, found the warning in 26 runs, and in 3 of them the operating point failed.

## Cause
The first Newton solve of the operating point fails in nearly every run of this deck, so ngspice falls back on dynamic gmin stepping, and some of those steps pass through a singular matrix. The oscillator alone converges by Newton once its bias nodes get a `.nodeset`, but the whole deck with `vset` and `cml2cmos` still needs gmin stepping. Each of these moved the warning to other runs without removing it: tying the band bits through 1 kohm instead of straight to the supply, an `rshunt` of 1 Tohm or 100 Mohm, and starting the oscillator with a current kick instead of an `.ic`. Source stepping alone failed in about one run in 66.

## Fix
The bench keeps the 1 kohm ties, the 100 Mohm `rshunt` and the current kick. A run that fails at its operating point is repeated with source stepping, and then with a `.nodeset` on the oscillator's bias nodes. Any other failure, or a failure on all three paths, still stops the bench.
