# Closed loop: the pump's bias input started at the supply

## Seen
At tt, on the channel 16 + 1/3 in band 12 with trim 19, the ten-cycle transistor run started in lock failed the per-cycle sign test in 3 of 10 cycles, and a straight line through its cycles gave 94 uA a second of phase error against the 47.5 uA of trim 19 (see the transistor divider's runt note). Reading the pump's nodes in that run (a transistor run alone, the same start): the bias input `icp` started at 0.70 V and fell to 0.59 V over 20 ns, the replica amplifier's `vbp` slewed from 0.478 V down to 0.419 V over the ten cycles, and the dump node fell from 0.405 V to 0.29 V before it crept back. All the extra charge passed through the pump's output; the tap and the oscillator's input carried under 0.1 fC a cycle.

## Cause
The run starts from the operating points of two groups of blocks, the pump group (bias, pump, filter, tap) and the oscillator group (bias, oscillator, output buffer), and the bench merged their node voltages in that order. In the oscillator group the pump and tap are left out, so the bias outputs that feed them have no load and sit at the supply: `icp` and `ivset` read 0.70 V there against 0.31 V and 0.29 V in the pump group. The second group's values overwrote the first's, so the `.ic` lines held the pump's sink mirror 0.39 V high while the rest was found. The same merge put the stand-in runs' pump bias at the supply, since their oscillator group is the bias block alone.

## Fix
A group's operating point now sets a net between blocks only where the group holds every transistor block on that net; nodes inside a block come from any group that holds it (the bias block's inner node agrees between the two groups within 0.1 mV). Tests cover both groups, a stand-in on a net, and inner nodes. In the same transistor run alone at tt after the fix, `vbp` held within 0.4778 to 0.4780 V, the sign test found 0 of 8 judged cycles wrong, the fitted gain was 43.8 uA against 47.5 uA, and the first pair's own error was 27.6 ps against the 26.6 ps asked.

The `loop_tran` bench run at tt that followed (band 12, trim 19) gave `locked = 1`: 0 of 8 judged cycles of the wrong sign, gain 43.8 uA, own error 27.9 ps at the first pair and -29.2 ps at the last, `vctl` 0.405 V, and `step_error_pct` 26.1% against 141% before.
