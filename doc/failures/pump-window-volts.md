# pump bench: control window fixed in volts

## What was seen
The current sweep and the static runs held `out` at 0.30, 0.40 and 0.50 V at every corner. At ss that runs 25 mV past the top of the control window, where the source lost headroom and up current fell, and at ff it stops 25 mV short of the top.

## Cause
The window runs from 3/7 to 5/7 of vdd, so its ends follow the supply. The bench had the tt values typed in.

## Fix
The bench takes the window as shares of vdd at the corner: 0.285 to 0.475 V at ss and 0.315 to 0.525 V at ff.
