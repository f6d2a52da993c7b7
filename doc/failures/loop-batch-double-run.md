# Closed loop: the transient ran twice

## Seen
A closed-loop run with stand-ins took 512 s of CPU where its own analysis reported 166 s, and the bench read `vctl_v = 0.699` although the loop had locked with the control voltage near 0.39 V.

## Cause
The deck held a `.tran` line, `.meas` lines and a `.control` section that called `run`. Under `ngspice -b`, which `spicerun.run_deck` uses, that performs the transient twice (a deck without `.meas` lines runs once). The second run came after the control section, without the waveform write, and its `.meas` results replaced the first ones in the log, so the last value of each measure came from a different run.

## Fix
The loop decks have no `.tran` line. The analysis is started by a `tran` command inside the control section, so it runs once and every measure belongs to it.
