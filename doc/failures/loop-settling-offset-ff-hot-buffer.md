# loop_tran: the fast, hot, low-supply crossing loses lock again with the pump's new amplifiers

## Seen
At ff, 125 °C and 0.665 V the settling run with the pump of the design review's R45 settles to a steady offset of −4.13 ps, and its worst 8-cycle mean in the judged window reaches −5.13 ps against the lock verdict's 5 ps, so `locked` is 0. `model_agreement` reads 21.55% against 20% and the gain ratio 0.949 (crossing run of `loop_tran` at ff_hot, commit b6d938a, schematic with stand-ins). With the gate filter still in `bias` the same crossing read −4.82 ps and 20.15% (commit fa24718). The first 20 nm pump locked there with −2.29 ps and 20.58% (commit 8c7ed71). The pump bench at the same crossing gives a buffer offset of +12.8 mV at the window's low end and −1.9 mV at its top, with the loop near 0.37 V, and a nominal static phase error of 9.6 ps (`make cross-pump.ff_hot`, commit b6d938a).

## Cause
Not separated. The pump's own note on its amplifiers gives the dump buffer's systematic offset as the slope of the static phase across the window, and at this crossing the loop sits where that offset is largest. At ss and −40 °C, where the offset is small at the lock point, the same change brought the steady offset from +3.48 to +2.58 ps.

## Fix
Open. The next step is a dump buffer whose offset does not follow `out` (more loop gain at 20 nm, or a load that tracks `out`), checked at this crossing first, where it costs one `loop_tran` run. The crossing stays on the pending list.
