# vco: fine-tuning gain collapsing at the top of the window

## Seen
The local gain between the two upper taps was 0.55 of the window average in the top bands, and the gain ratio over all bands spread from 0.55 to 1.35 against the target of 0.9 to 1.1.

## Cause
The PMOS diode above the V-to-I had 2 fins, so at vctl = 0.5 V it took about 0.45 V and left Nvi with 80 mV from drain to source, in triode. The V-to-I also started in weak inversion at 0.30 V, which made the lowest interval weak.

## Fix
The PMOS diode and its mirror have 6 fins, Nvi has 24 fins so it is well on at 0.30 V, and the degeneration is 4 kohm. The fine sinks are left close to triode at the top, and the compression there offsets the V-to-I's own square-law rise.
