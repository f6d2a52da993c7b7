# Closed loop: time limit in CI

## Seen
In a clean-clone run of `.ci/run` at tt, ss and ff, `loop_tran` stopped at every corner with "ngspice ran past 40 minutes", so `lock_typical` and `ip_power` had no value and sign-off failed. The same deck had taken 450 CPU seconds on the machine where it was designed. A later clean-clone run on a fresh machine found the whole transistor loop's first 18 ns at 239 CPU seconds (131 with the machine otherwise idle), and `mmd` and `pump` past their own time-outs.

## Cause
An earlier version of this note blamed a slower ngspice build in CI. That was wrong: every machine here runs the same ngspice 45, and the difference was the machine. Run times of the same deck vary two- to threefold between machines and between runs on one machine, and a fresh machine is the slow end. At the fresh machine's rate the whole transistor loop needs over an hour a corner.

## Fix
CI runs the specification's two runs in place of the whole transistor loop (a settling run with the oscillator and divider as fitted stand-ins, then ten reference cycles on transistors started in lock), and the whole run is the make target `loop_tran_full`. Every bench's CPU budget is planned from a fresh machine's figures, and each time-out is three times the bench's CI time.
