# Closed loop: Newton crawls through the kit cells

## Seen
The first closed-loop deck, with every block a behavioural stand-in but the tie cells, bit buffers and reference inverter taken from the kit, had not covered 8 ns after two minutes. The step fell to a few femtoseconds and each accepted time point took about 26 Newton iterations, with a quarter of the points rejected. The same deck with the `BUFx2_ASAP7_75t_L` cells on the ratio bits replaced by capacitors ran 8 ns in under a second.

## Cause
The kit cells that signoff hands the bench are the extracted netlists, with resistors down to 0.03 ohm between tiny capacitors. With XSPICE bridges in the deck, Newton on those networks does not meet the default 1 pA current tolerance under the SPARSE 1.3 solver, which ngspice picked here. A buffer driven from a plain source converged normally, so the trouble needs both the extracted cells and the event-driven part.

## Fix
The loop decks set `.option klu abstol=1e-11`. Either one alone cured a 0.3 ns test case (2732 iterations fell to about 400), and the 8 ns deck then ran in 2 s. 10 pA is far below any current the loop works with.
