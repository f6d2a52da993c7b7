# Pump decks on the 20 nm pump and PFD: timestep and operating-point failures

## Seen
With the pump and the PFD at the 20 nm gate, four failures came up in the pump's decks. At ff the transistor loop's nominal pump curve stopped at 54.5 ns with a timestep too small at the internal gate node of the kit's tie-high cell, under both the pump options and the damped retry. At tt the bias figure's operating point found no solution under mismatch seed 8, and ngspice's own transient fallback failed with a timestep too small. At ss and −40 °C (seed 9) and at ff with the passives at +15% (seed 8), the static deck's operating point fell back to a 100 ns transient and read 391 and 284 ps of static phase error. With every net at 0.30 fF at ss, and at ss with the passives at −15%, the worst seed's curve stopped at 34.4 ns at the branch of the window point's voltage source.

## Cause
The tie cell's internal node is a few extracted attofarads, and the trim switches' gates kick it on every pump edge. A transient fallback drops the `.ic` lines, so the PFD starts in no set state, and the replica amplifier, whose 8 pF compensation slews for about 0.5 µs, has not settled in 100 ns, so every cycle of those runs carries about −14 fC. The timestep failures move from node to node with the deck. At ff the same curve deck failed at the reference driver's internal node once the window point was a 1 nF preset again, and at ss it ran through with the preset but failed with the source.

## Fix
The pulse decks take their static pins from voltage sources in place of the tie cells, and the ff curve now runs through. The bias figure's operating point takes the same 10 ps transient fallback as the pump decks, which solves seed 8 at tt. A static run now judges its second edge, one whole cycle after the first, so that a lost PFD state has been reset. The replica amplifier's settling after a fallback and the curve's failure at ss with doubled loads or small passives are not fixed. A 1 µs fallback ran past 3 CPU minutes for one deck and was stopped. Both stay on the pending list (`crossing_pump_transient_op`, `wireload_ss`).

The figures come from the schematic: the pump bench at tt on commit b2e35d5 (11.6 ps), `make crossings` of b2e35d5 for the pump and `make wireload` of 70f24e6.
