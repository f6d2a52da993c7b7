# mmd testbench: past its CI time-out at every corner

## What was seen

A clean-clone CI run on a fresh machine stopped the `mmd` bench at its 60-minute time-out at every corner. An earlier run had taken about 26 CPU minutes a corner, most of it in the search for the divider's sampling lead.

## Cause

The bench found the lead by a search. After the warm-up it ran one deck with the bits changed just after each output edge, four rounds of two decks with the bits changed a trial lead ahead of every output edge, and then the nominal and late sequences, eleven decks in all, each started from power-up and run at a 2 ps maximum step. On this machine the old warm-up deck (16.7 ns) took 35 CPU seconds at tt, and 27 s at 50 steps a cycle.

## Fix

The bench now reads the sampling instants instead of searching for them. Each ratio bit is taken in by one flip-flop, and the clock edges at which that flip-flop loads it are found in the waveforms of the early run. The longest time from such an edge to the next output edge, plus the bit's buffer delay, is the sampling lead. One late run, with the bits changed at the latest time the logic's timing allows for that lead, confirms the count. Both runs check the same 14 ratios at 50 steps a cycle after a warm-up of one cycle, three decks in all.

The whole bench takes about 35,000 time points a corner. On this machine, shared with other runs at a load of 5 to 9 on 8 cores, a time point cost 5.8 to 8.4 ms of CPU from run to run, and the bench took 255 s at tt, 219 s at ss and 250 s at ff. Its time-out is 15 minutes, three times its 5-minute CI budget.
