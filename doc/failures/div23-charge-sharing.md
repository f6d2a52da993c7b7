# div23: second cell divided by one

## What was seen

In the first `mmd` run at 5.28 GHz the first cell divided by two, but the second cell toggled its output on every rising edge of its clock, so no modulus pulse ever reached the output. Inside the second cell the stage-one node of the prescaler flip-flop rose from 0 to about 0.25 V while the clock was high, and the precharged stage-two node then drained away over 150 ps and flipped the output a second time.

## Cause

The clock PMOS of stage one sat at the supply and the data PMOS pair sat next to the stage-one node. While the clock was low and the data devices were off, the node between them charged to the supply. When the output rose after the clock edge, one data PMOS turned on and shared that charge into the stage-one node, which by then was floating at 0 V. At 0.25 V the stage-two NMOS conducts enough to discharge the precharged node within half a period of the slower clocks. The first cell escaped only because its half period is 95 ps.

## Fix

The clock PMOS of every stage one (three in `div23`, one in the extension flip-flop of `mmd`) now sits next to the stage-one node, with the data devices between it and the supply. The shared node is then cut off from the stage-one node whenever the clock is high.
