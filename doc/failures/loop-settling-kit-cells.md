# Settling run: the kit cells cost more than the blocks

## Seen
The first settling run at tt, with the oscillator, its buffer and the divider as stand-ins and the rest on transistors, took 35.4 CPU seconds for its first 20 ns at a 2 ps step (202 transistors, 10,070 time points). At that rate the run from the phase step through the judged window alone would have taken about 1,400 CPU seconds, more than the bench's whole budget of 20 minutes a corner.

## Cause
80 of the 202 transistors are in extracted kit cells, and each of those costs about twice as much a Newton iteration as a transistor of our own blocks. Nine buffers and five tie cells only fed or loaded the stand-ins: the band ties before the stand-in oscillator, the clock-tree buffer after the stand-in output buffer, and the five ratio buffers and the modulator's clock buffer around the stand-in divider.

## Fix
The settling run leaves those cells out. The stand-in divider reads the modulator's bridge outputs and clocks the modulator directly, and the copy of the reference path is left out of the run itself because the probe runs have already measured its delay. The same 20 ns then took 20.5 CPU seconds. The tie cells that set the pump trim and the `vset` selects, and the buffer on the reference, stay. The transistor run keeps every kit cell.
