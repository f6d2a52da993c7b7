# logic: lock detector kept its window count after a loss of lock

## Seen
The unit bench of `lock_detect` declared a loss at a phase count of -5, then held `run` high and gave 32 windows within ±2. Lock was not declared again.

## Cause
A loss cleared the phase sum and the lock flag but left the count of good windows at 32. Counting on from there, the 6-bit counter only came round to the lock value after 64 good windows instead of 32. Inside `pll_ctrl` this never showed, because a loss restarts calibration, which drops `run` and clears the detector.

## Fix
A loss now clears the count of good windows as well. The unit bench checks lock at exactly 32 windows, loss at +5 and -5 but not at +4 and -4, and a fresh lock after a loss with `run` held.
