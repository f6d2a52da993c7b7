# Settling run: the fast corner stops at the end of the early reference pulse

## Seen
At ff the settling run's second probe, the one with the early reference edge against the divider's power-up edge, stopped with a singular matrix at the thermal node of a device in the reference's kit buffer (`n.xrefbuf.nm0#t`) and then `Timestep too small` at 11.07 ns, just after the early pulse's falling edge. The bench gave no figure at ff. A pulse of 0.3 of a period in place of a quarter moved the stop to 11.27 ns, again at the pulse's falling edge, so the divider's own first falling edge at 11.15 ns is not the cause, and the quarter period was restored.

## Cause
Not established. The stop follows the falling edge of the smooth reference source through the kit buffer at ff, with the buffer's output load only the PFD.

## Fix
Open. The early pulse need not fall before the train begins, and a source that stays high until the train's own first falling edge removes that edge from the probe.
