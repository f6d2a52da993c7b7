# pump bench: repeated time points in a curve run

## What was seen
At a 4 ps maximum step the curve run's output held 72 rows whose time equalled the row before, at seven of the feedback source's corners, with pump currents of 0 and 30 µA at one printed time. The charge integration stopped with "time must rise strictly".

## Cause
ngspice retried steps far below the printed time resolution at those source corners and wrote each try.

## Fix
The bench keeps the last row at each repeated time. The charge over the repeats is zero, and a time that runs backwards still stops the bench.
