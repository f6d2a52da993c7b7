# Settling run: the stand-in divider ran before its supply

## Seen
In the first settling runs at tt, `vctl` fell from its 0.383 V preset to 0.19 V in the first 12 ns, before the reference train began, and came back only after about 30 ns. The loop then saw a frequency error on top of the 200 ps step, its phase error rose to 470 ps in the first 16 cycles, and its 8-cycle mean did not stay within 5 ps until 708 ns, inside the judged window.

## Cause
The divider stand-in ignored its supply pin. It counted the stand-in oscillator's edges from time zero and raised its output at once, so the PFD took that edge as a feedback edge and held the pump down, at 47.5 µA through R1, until the first reference edge. The transistor divider is powered up only at 10 ns, and the bench answers its power-up edge with one early reference edge.

## Fix
The stand-in holds its counter at the start state and its output low while its supply is below half of `vdd`, so it powers up at 10 ns with one output edge, like the transistor divider, and the same early reference edge answers it. `vctl` then stays within 3 mV of the preset until the divider powers up.
