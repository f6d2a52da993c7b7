# logic: the modulator missed a one-cycle hold when the fdiv cycle ran past 4 ns

## Seen
The logic bench's restarts case clocks the logic's `fdiv` from the bench at 4.8 ns and makes 400 restarts on 16 + 1/3, each a write of `trim_constant` or `control` at a random phase against `fdiv`. On commit 06cfff0, which adds the case to the RTL of ea66849, 60 of the 400 holds never reached the modulator, and each of those 60 restarts kept the old ratio sequence instead of the one `model/mash.py` gives from a release (doc/runs/logic_restarts_before.txt, RTL in Verilator around the typical loop model). No transistor corner or band bears on it, because the bench clocks the logic itself.

## Cause
With the channel already loaded, `pll_seq` raised `modulator_hold` for exactly one `refclk` cycle, and `mash3` samples it through two flip-flops on `fdiv`. When no `fdiv` edge falls inside the 4 ns pulse, the first flip-flop never sees it. At 4.8 ns that happens on (4.8 - 4) / 4.8 of the phases, about 67 of 400 restarts, and in lock the `fdiv` cycle runs up to 5.0 ns at 12.8.

## Fix
In commit 357d9c1 `mash3` returns its synchronized hold as `hold_ack`, and `pll_ctrl` brings it back to `refclk` through two flip-flops. The hold is now a four-phase handshake. `pll_seq` raises `modulator_hold` only after the acknowledge of the last release has fallen, keeps it up until the acknowledge has risen and the channel word has crossed, and only then starts the preset wait and drops the hold. The restarts case then takes 400 holds of 400 with every sequence equal to the model's (doc/runs/logic_tt.txt, commit 68f5265), and the other cases print the same lock points and lock times as before. The same case with 100 restarts at 1.34, 3.1, 7.2 and 12 ns took every hold, with every sequence equal to the model's (doc/runs/logic_restarts_cycles.txt).
