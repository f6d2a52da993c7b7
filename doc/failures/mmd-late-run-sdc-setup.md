# Divider: the SDC's output delay left the swallow flip-flop no setup time at band search's speed

## Seen
The `mmd` bench's late run changed the ratio bits 210 ps ahead of the divider's sampling edge, a slack carried over from the 2.6 ns constraint of the plan's first Logic section, while the SDC for band search's 1.34 ns `fdiv` cycle holds the bits only 450 ps before the next `fdiv` edge. Run at the SDC's own limit (bits changed 1340 − 450 = 890 ps after each `fdiv` edge) at ff on band search's fastest clock, 6.728 GHz, the bits came 2.8 ps ahead of the sampling edge of bit 2 (lead 444.8 ps), and the divider took 23 as 19 and slipped one entry of the sequence from there on: 8 of 14 late periods wrong (`doc/runs/mmd_late_sdc_ff.txt`, schematic, ff). The early run and the CI run of 0714abc, with the old late run, counted every period right.

## Cause
The output delay was set to the measured sampling lead, which runs from the flip-flop's clock edge to the next output edge, with nothing for the flip-flop's own setup time and the bit's edge. The late run did not test the SDC's limit, so nothing showed it.

## Fix
The late run reads fdiv's period and the ratio bits' largest output delay from `flow/pll_ctrl.sdc` and changes the bits at the period less that delay, so the bench checks the constraint that the flow times, and it prints the margin that leaves ahead of the sampling edge (`late_margin_ps`). The output delay is 500 ps: at ff the late run then counts all 14 periods right with the bits 52.8 ps ahead of the sampling edge. The stock flow was run again with it: the slacks are unchanged, and the ratio bits keep 562.8 ps of setup slack at the slow corner (`doc/runs/flow_mash3.txt`).
