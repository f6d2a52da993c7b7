# Closed loop: time limit in CI

## Seen
In the run of `.ci/run` on a clean clone, `loop_tran` stopped at every corner with "ngspice ran past 40 minutes", so `lock_typical` and `ip_power` had no value and sign-off failed. The same deck had taken 450 CPU seconds on the design machine.

## Cause
CI runs the stock ngspice 45 build, while the design machines run a faster build. On the loop's first 18 ns the stock build took 73 s against 13 s, so the closed-loop run needs about 45 CPU minutes a corner in CI, past the bench's own 40-minute limit for one deck.

## Fix
The limits are 100 minutes a deck and 110 minutes for the bench, so the run can finish. The lasting fix is the specification's two-run form for `loop_tran`, which is on the pending list.
