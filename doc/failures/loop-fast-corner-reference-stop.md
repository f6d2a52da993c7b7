# Settling run: the fast corner stops at the end of the early reference pulse

## Seen
At ff the settling run's second probe, the one with the early reference edge against the divider's power-up edge, stopped with a singular matrix at the thermal node of a device in the reference's kit buffer (`n.xrefbuf.nm0#t`) and then `Timestep too small` at 11.07 ns, just after the early pulse's falling edge. The bench gave no figure at ff. A pulse of 0.3 of a period in place of a quarter moved the stop to 11.27 ns, again at the pulse's falling edge, so the divider's own first falling edge at 11.15 ns is not the cause, and the quarter period was restored.

## Cause
The closed-loop decks ran at ngspice's default charge tolerance of 10 fC. Run by hand at ff (the stand-in run's second probe, band 6, trim 20, 4 ps step), the deck stopped at 11.066 ns under that tolerance whatever else was changed (a 1 Tohm shunt on every node, gmin of 1e-15, gear integration), and ran through its 18 ns under a charge tolerance of 1 fC or 0.1 fC, a relative tolerance of 1e-4, or a 2 ps step. The divider decks stopped the same way at ff for the reason their options give: at 10 fC the truncation error of the femtofarad nodes in a kit buffer never limits the step, so the buffer's output jumps in one step and the next step fails. We take that to be the cause here too; the buffer's output was not read step by step.

## Fix
The closed-loop decks take a charge tolerance of 0.1 fC, the divider decks' value, from the one set of loop options in the bench library; the `.option` line that the loop deck wrote for itself is gone. Over the first 18 ns of the stand-in run at tt the analysis took 14.1 s against 8.8 s before.
