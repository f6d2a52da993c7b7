# bias: the pump bench stops at ff with the passives at 1.15 after the bias redesign

## Seen
With the cascoded `bias`, `make cross-pump.ff_passives` (commit b122901, schematic) stopped in the static deck of mismatch seed 8 with a timestep too small at 6.51 ns, at node `x0.xir.n_m0_d`, the internal node of the kit inverter that drives the reference input of the first window point. The bench then printed no figure, `bias_copy_error` included. The deck's operating point had converged by dynamic gmin stepping. Run by hand on the same seed, the deck stops at the same instant with the gate filter's capacitor at 1 fF and with the cascoded mirrors without the filter (commit 64fde73). With the old single-PMOS `bias` its operating point fails every stepping method and falls back to the 100 ns transient, the failure that the pending list carries as `crossing_pump_transient_op`, and the deck then runs through from an unsettled start.

## Cause
A step-control failure of the static deck, not a fault of a block. The stop sits on a reference edge in a kit inverter that `bias` does not touch, and it follows the seed's starting state. Under the damped trapezoidal rule of the pump's retry options (`xmu` 0.49), which the bench already gives the curve deck after a timestep failure, the same deck runs to its end (18.3 CPU s).

## Fix
The pump bench's static decks now run once more under the pump's retry options when they stop on a timestep, as its curve deck does. With that, the crossing's own run gives every figure, with a worst copy error of 2.97% (`make cross-pump.ff_passives`, commit b6d938a, schematic).
