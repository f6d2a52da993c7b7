# Transistor pair: both runs started ahead at the fast corner

## Seen
In a `loop_tran` bench run at ff (schematic, band 6, trim 20, channel 16 + 1/3), the two ten-cycle transistor runs were asked for an own phase error of +27.5 ps and −32.5 ps at their first pair, and started at +109.7 ps and +49.8 ps. Both were 82 ps late, which is one divider period at the ratio 16 against the mean ratio of 16 + 1/3 (245 ps × 1/3). The divider counted every period right, both runs locked, and the pair's half-difference started at 30.0 ps and followed the model's within 1.1 ps, because the model was started from the measured phases. The same bench at ss placed both runs within 1.2 ps of what was asked.

## Cause
The bench placed the reference train on the modulator's own phase at the first pair, and it took that phase from a fixed entry of the sequence: the first for the transistor divider and the second for the stand-in. That holds only when the divider's first edge after power-up is the modulator's first clock. At ff the retuned start gave a runt of 0.52 V as the divider powered up. The PFD did not take it, so the bench placed the early reference edge against the next full edge, but the runt crossed half the supply at the modulator's clock and clocked it. The first pair then came one entry later in the sequence than the bench assumed.

## Fix
Every closed-loop run now records the modulator's clock (`fdivclk`). The probe with the early pair counts its rising crossings of half the supply, which is the modulator's own clock threshold, up to the divider's edge after the early pair. The sequence entry of the first pair follows from that count (one less for the stand-in divider, two less for the transistor divider), and the bench prints it as `settling_sequence_index` and `transistor_sequence_index`. Unit tests cover both dividers, a runt that clocks the modulator, and a count outside the first three entries.
