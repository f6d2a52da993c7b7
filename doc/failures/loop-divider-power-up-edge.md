# Closed loop: the divider's power-up edge cost a cycle

## Seen
With the reference's first edge placed 200 ps early against the divider's second output edge, the loop saw a 200 ps step as intended, but the phase error then grew by about 370 ps a cycle, the loop slipped one cycle near 55 ns and locked 4 ns off. The bench reported `slips = 1`.

## Cause
The divider is powered up 10 ns into the run, once the oscillator runs, and its output rises once as it powers up. The PFD takes that edge as a feedback edge, and with no reference edge yet it held the pump down for the 3.8 ns until the first reference edge. At 20 uA that is 76 fC, which pulled `vctl` down far enough to leave the oscillator about 9% slow.

## Fix
The reference gives one extra edge against the power-up edge, and its steady train starts against the next feedback edge. That run locked with no slip. The PFD's answer to the first pair still moves the next feedback edge by about 130 ps, so the loop saw a step of 72 ps rather than 200 ps. The bench prints the step it measured (`step_ps`). Placing the train so that the loop sees the full 200 ps is still open.
