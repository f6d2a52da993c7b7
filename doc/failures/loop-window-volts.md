# Closed loop: control window fixed in volts

## Seen
`loop_tran` took the control window as 0.30 to 0.50 V in band choice, the preset, the lock verdict and the rerun rule, and the `noise` bench took its band choice from `loop_tran`, while `vset`, the `pump` bench and the model's parameter files scale the window with the supply. At ss (0.665 V) the window is 0.285 to 0.475 V, so a loop that locked at 0.49 V, above the top tap, would have passed, and the preset was centred on 0.40 V rather than 0.38 V. At ff (0.735 V) the window is 0.315 to 0.525 V. The CI locks (0.383 V at ss in band 22, 0.389 V at ff in band 6) lie inside both windows, so no recorded verdict was wrong.

## Cause
The window was typed in at its tt values in `loop_tran`, which scaled it with the supply only where it wrote the model's parameter file. The `pump` bench had the same fault before (see the note on the pump's window).

## Fix
The window is defined once, as 3/7 to 5/7 of the corner's supply, in `bench/bands.py` (`control_window`), and band choice moved there too. `loop_tran`, `loop_model`, `noise` and the `pump` bench take it from there (the `pump` bench adds the midpoint), and the lock verdict at ss with `vctl` at 0.49 V fails in `tests/test_lock.py`. The band choice follows the window's centre. At ff the centre moved from 0.40 to 0.42 V, and the `loop_tran` bench run at ff chose band 5 at 0.447 V (trim 19), where CI had chosen band 6 at 0.389 V (trim 21). The two bands hold the channel about 27 and 28 mV either side of the centre, and a run whose table was read at 2 ps chose band 6. Both locked. At ss the bench chose band 22 and trim 20 as in CI, with the preset at 0.383 V, and locked at 0.383 V (`doc/runs/loop_tran_ss_gain.txt`).
