# Divider keepers at the 20 nm gate

## What was seen

The kit draws every gate at 20 nm, so the four keeper inverters of the divider, three in each `div23` and one in the extension flip-flop of `mmd`, went from one fin at 80 nm to one fin at 20 nm. The `mmd` bench still counts all 28 periods right at tt, ss and ff and at the fast, hot, low-supply and slow, cold crossings, but its timing figures moved. At ff the late margin fell from 53.2 ps to 42.0 ps, the sampling lead from 444.4 ps to 430.1 ps, and the divider's power rose from 0.0307 mW to 0.0336 mW. These are schematic figures, from the CI run of 49a9b26 and from the bench at ff on the redrawn netlists (branch `g20-mmd`, on f0bc667). At the crossings the late margin fell from 168.3 ps to 133.5 ps fast, hot and low-supply and from 264.8 ps to 241.7 ps slow and cold, against the crossing runs of cb5eb0b, with the clock 4% and 3% faster.

## Cause

Most of the lost margin comes from the clock, not the keepers. The redrawn bias in the same tree raises band search's fastest clock at ff from 6.728 GHz to 6.859 GHz, and the late run has to fit into nine of those shorter periods. Run at 6.728 GHz (`MMD_FREQUENCY=6.728e9`, same tree, ff) the redrawn divider gives a lead of 439.0 ps and a late margin of 58.7 ps, both slightly better than before, because a 20 nm keeper loads each stage-two output with a quarter of the old gate.

The keeper itself is now about twice as strong, so each stage two fights it harder while it flips. That costs power (0.0330 mW against 0.0307 mW at 6.728 GHz) and override margin. In an operating-point fight at each corner and crossing, with three sigma of mismatch on the keeper and on the stage-two devices against the flip, the two-fin pull-down stack now takes stage two to 0.290 V against the output inverter's switching point of 0.350 V at ff, where the 80 nm keeper let it reach 0.135 V. The pull-up side keeps at least 91 mV, at ss.

## Fix

We kept each keeper as a single 20 nm fin. Two PMOS fins in series would give back the old strength on the tight side, at the cost of 13 devices and 13 nodes in every divider and in every bench that holds one. The override still holds at every corner with mismatch, and the bench at band search's top speed counts every period right. At the fast, hot, low-supply crossing with the clock at 8 GHz (`MMD_FREQUENCY=8e9`), 29% above that crossing's top clock of 6.213 GHz, the early run still counts all 14 periods right. Its late run misses 6, because nine 125 ps periods no longer hold the SDC's 840 ps and the lead, a limit of the logic's timing and not of the keepers. Any growth of the keepers would eat the 60 mV that is left, so the netlist says they stay at one fin. The device count stays at 329, and the bench took 262, 276 and 242 CPU seconds at tt, ss and ff against 282, 264 and 304 s in CI, within the spread we see from run to run.
