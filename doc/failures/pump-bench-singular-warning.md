# pump bench: stopped by a singular-matrix warning at ff, 125 °C, 0.665 V

## What was seen
At the fast, hot, low-supply crossing the bench stopped on mismatch seed 5's current sweep with "Warning: singular matrix: check node irefdn16". The sweep itself had finished and written its nine points. The warning came from gmin stepping in the second operating point of the deck, which only read the supply currents for the power figures, and that operating point then converged.

## Cause
The deck runner treats every singular-matrix line in a log as fatal, which is right for a run that ends on one. The node named is the bias block's input, an ideal 10 µA into a diode, which passes through a singular matrix at one gmin step.

## Fix
The current sweep writes the supply currents with the pump currents, and the deck runs no second operating point. The crossing then passed under all ten seeds (`signoff sim signoff/pll.toml pump --corner ff --at temp=125 --at vdd=0.665`, schematic). The same warning can still come from the sweep's own operating point, and a rerun of that seed with a nodeset on the bias input would be the next step if it does.
