# vco: bands too high and folded over with slow transistors and low passives

## Seen
At the ss_passives crossing (ss, 125 C, 0.665 V, rfac and cfac at 0.85), the `vco` bench missed `band_low_end` and `band_overlap`. At the lowest tap codes 0, 1 and 2 run at 3.580, 3.487 and 3.470 GHz, so the frequency falls from code 0 to code 2 before it rises, and no band reaches 3.2 GHz; the bench read 3.580 GHz without mismatch and 3.792 GHz under seed 8. The pair 0 and 1 is no longer below the served range, so the overlap row sees the fold-over: -1.26 without mismatch and -1.29 under seed 1. Codes 0 to 2 needed longer runs to settle (59 longer runs in all). The `loop_model` bench at the same crossing could not calibrate channels 12.8 and 13.5 (3.2 and 3.375 GHz). Records: the crossing runs of `vco` and `loop_model` at ss_passives. In the crossing runs of cb5eb0b and fb1d22e the vco bench read the same figures, and `loop_model`, whose table now holds only the codes band search reaches, stopped on band 0 at the lowest tap, where the buffer's output ran at 3.917 GHz against the oscillator's 3.878 GHz, so the lowest code does not oscillate cleanly there.

## Cause
The fold-over is already there at the plain ss corner: the bench's own decks for codes 0 to 5 at the window ends (its `measure_codes`), on that run's netlist with rfac and cfac set back to 1.15 in its header, gave at the lowest tap 2.324, 2.242 and 2.227 GHz at codes 0, 1 and 2. There those bands lie below 3.2 GHz and are outside the pairs the overlap row judges. With the passives at 0.85 the lowest bands rise by 54%. cfac alone gave 3.037 GHz at code 0 (+31%) and rfac alone 2.764 GHz (+19%). In the oscillator cfac scales the 2 pF capacitors across the followers and the pair's 130 fF couplings, and rfac the pair's 3 kohm gate feeds and the 400 ohm V-to-I resistor; which of them carries the rise was not separated. The mechanism of the fold-over is the one in the note "vco: lowest bands folded over at the slow corner".

## Fix
Open. The lowest band has to come down by about 8% at this crossing without mismatch, and the fold-over of codes 0 to 2 at ss has to go before those codes can serve. No circuit was changed. The legs are among the devices that the gate-length rework redraws at 20 nm, and that work runs the crossings again.
