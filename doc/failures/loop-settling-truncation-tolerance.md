# loop_tran: at the default truncation tolerance the settling run moved from its finer run

## Seen
At tt (band 12, trim 19, 16 + 1/3) the closed-loop decks ran at a truncation tolerance of 1, which ngspice sets for any deck with XSPICE devices (here the modulator's digital model and its bridges, and the stand-in divider). With `xtrtol=7`, the default of every other deck, the settling run at 4 ps took 34% fewer iterations, but its 8-cycle means over the judged window (320 to 448 ns) moved by up to 0.88 ps from a 2 ps run at a tolerance of 1, and by 1.04 ps from a 2 ps run at 7. At 1, the 2 and 4 ps runs agree within 0.19 ps. Tolerances of 3 and 2 moved it by 0.54 and 0.30 ps for 16% and 11% fewer iterations.

## Cause
At 1 the step control keeps 163556 time points of a 4 ps maximum step over the run, and at 7 it keeps 121541, nearly every step at the maximum. The shorter steps fall where the waveforms move fast: the PFD's and the pump's edges, whose charge sets the loop error, and the stand-in clock, whose crossings the stand-in divider reads only at the solver's time points. Which of these moves the result most was not separated.

## Fix
The settling run keeps the tolerance of 1 (option set "loop"). The transistor pair's decks take 7 (option set "transistor loop"): their divider is the transistor one, and against a 2 ps run at 1 the pair's half-difference moved by at most 0.21 ps and 0.21 MHz, nearer than the same 3 ps decks at 1 (0.36 ps, 0.25 MHz). Runs: doc/runs/loop_tran_step_check.txt and doc/runs/loop_tran_pair_step_check.txt.
