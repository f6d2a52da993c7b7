# Divider keepers at the 20 nm gate

## What was seen

The kit draws every gate at 20 nm, so the keeper inverters of the divider, three in each `div23` and one in the extension flip-flop of `mmd`, went from one fin at 80 nm to one fin at 20 nm. The `mmd` bench still counts all 28 periods right at tt, ss and ff, but the divider's power rose by 7 to 9%, from 0.0229, 0.0174 and 0.0307 mW to 0.0249, 0.0190 and 0.0330 mW at tt, ss and ff. The sampling lead fell slightly, from 490.7, 570.2 and 444.4 ps to 483.8, 562.6 and 439.0 ps, so the late margin grew from 139.8, 294.3 and 53.2 ps to 146.7, 301.9 and 58.7 ps. These are schematic figures, from the `mmd` bench at each corner in the CI run of 49a9b26 and on commit 69d6f0c of this change, each at the same clock.

## Cause

A 20 nm keeper loads its stage-two output with a quarter of the old gate, which shortens the lead. It is also about twice as strong, so stage two fights it harder while it flips. That costs the power and some override margin. In an operating-point fight at each corner and at the two crossings, with three sigma of mismatch on the keeper and on the stage-two devices against the flip, the two-fin pull-down stack now takes stage two to 0.290 V against the output inverter's switching point of 0.350 V at ff, where the 80 nm keeper let it reach 0.135 V. The pull-up side keeps at least 91 mV, at ss.

## Fix

We kept each keeper as a single 20 nm fin. Two PMOS fins in series would give back the old strength on the tight side, at the cost of 13 devices and 13 nodes in every divider and in every bench that holds one. The override still holds at every corner with mismatch, and the bench at band search's top speed counts every period right, at the three corners and at the fast, hot, low-supply and slow, cold crossings. With the clock at 8 GHz at the fast, hot, low-supply crossing (`MMD_FREQUENCY=8e9`), the early run still counts all 14 periods right. Its late run misses 6 there, because nine 125 ps periods no longer hold the SDC's 840 ps and the lead, a limit of the logic's timing and not of the keepers. Any growth of the keepers would eat the 60 mV that is left, so the netlist says they stay at one fin. The device count stays at 329, and the bench took 273, 297 and 257 CPU seconds at tt, ss and ff against 282, 264 and 304 s in CI, within the spread we see from run to run.
