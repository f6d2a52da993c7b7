# bias: mismatch moving the oscillator by a quarter of its frequency

## Seen
Under the ten mismatch seeds (delvtrand with 15 mV over the square root of the fins), at ff, code 0, tap 0, the oscillator ran from 2.47 to 3.90 GHz against 3.04 GHz without mismatch, so the lowest band's low end missed 3.2 GHz on three seeds. With the draw kept on the `bias` devices alone, seed 8 moved it by 21%, and on `Nref`, `Nb1` and `Nb1s` alone by 4%.

## Cause
The `bias` mirrors were 8 fins at 80 nm carrying 10 uA, which puts them in weak inversion with a gm/I near 40 per volt at -40 C, so each 5 mV offset moved the copied current by about 20%. The oscillator's frequency follows its bias current at about half that share (a 3% lower `iref` gives 1.6% lower frequency at ff code 0).

## Fix
The input diode and its copy are 64 and 640 fins at 4 um, and the PMOS side works at 100 uA on 320 fins at 1 um, which brings every mirror near 10 to 14 per volt of gm/I. The oscillator takes 400 uA on a 40-fin `Nref`, and `Nb1` and `Nb1s` are 40 fins. In the `vco` bench at ff the worst of the ten seeds (seed 8) then moves code 0 at tap 0 from 2.84 to 2.99 GHz, 5.1%, and at ss the worst seed moves code 31 at tap 3 from 5.11 to 5.01 GHz.
