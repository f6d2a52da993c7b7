# Closed loop: no lock at the slow corner

## Seen
At ss (0.665 V, 125 °C, passives +15%) the bench chose band 17 with `vctl` preset to 0.415 V, trim code 25 and an estimated 8.0 MHz crossover. After the 200 ps step the feedback edge fell further behind the reference on every cycle, `vctl` ran up to 0.656 V and the loop slipped 7 cycles in 700 ns. The divider counted every ratio right. The same bench locks at tt and ff (`doc/runs/loop_tran_ss_ff.txt`).

## Cause
Not found yet. The oscillator in the loop runs slower than the table that the bench took from the `vco` bench functions at the same corner, by more than the whole fine range of band 17. The differences between the two are the load on the oscillator (the real `cml2cmos` driving the divider and the clock buffer, against a 6.25 fF capacitor), the bias from the `bias` block against an ideal 10 µA, and the 2 ps step.

## Fix
The oscillator's table now comes from a bench that feeds it from `bias` and loads it as `pll_core` does (R14), and at ss the channel now lies in band 22. The ss settling run no longer rails, but it misses lock by its static offset, which stays on the pending list under `lock_corners`.
