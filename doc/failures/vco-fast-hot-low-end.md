# vco: lowest band above 3.2 GHz at the fast, hot, low-supply crossing

## Seen
At the ff_hot crossing (ff, 125 C, 0.665 V, passives at 0.85), the `vco` bench missed `band_low_end`: code 0 starts at 3.337 GHz without mismatch and at 3.486 GHz under seed 8, against at most 3.2 GHz. Codes 0 and 1 start almost together, at 3.337 and 3.359 GHz at the lowest tap. Overlap (0.738) and the high end (7.57 GHz) hold. The `loop_model` bench at the same crossing could not calibrate channel 12.8 (3.2 GHz) and raised `cal_fail`; channel 13.5 locked on band 0 at 0.299 V, next to the window's lower end. Records: the crossing runs of `vco` and `loop_model` at ff_hot.

## Cause
At the lowest codes the oscillator's frequency rises both with heat and with a lower supply at ff. The bench's own decks for codes 0 to 5 at the window ends (its `measure_codes`), on that run's netlist with only the temperature and the supply changed in its header, gave at code 0 and the lowest tap 2.841 GHz at the plain ff corner (-40 C, 0.735 V), 3.104 GHz at 125 C and 0.735 V, and 3.044 GHz at -40 C and 0.665 V, so heat adds about 9% and the low supply about 7%, and together they add 17%. At the plain ff corner code 0 starts 11% below 3.2 GHz. The tt runs of `make drift` show the same sign at the lowest codes: at the tap below mid-window, code 0 rises 7.0% from 25 C to 125 C and falls 4.7% to -40 C, while codes 6 and up move the other way. The flat step from code 0 to code 1 is the onset of the low-code fold-over described in the note "vco: lowest bands folded over at the slow corner", where the frequency rises as the leg conductance falls.

## Fix
Open. The lowest band needs about 4% more reach downward at this crossing without mismatch and about 8% under seed 8. No circuit was changed. The crossing run of cb5eb0b read the same 3.486 GHz. The legs are redrawn at 20 nm in the gate-length rework, which runs the crossings again.
