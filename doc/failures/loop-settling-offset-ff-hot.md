# loop_tran: the settling run sits at -4.4 ps at the fast, hot, low-supply crossing

## Seen
At the ff_hot crossing (ff, 125 C, 0.665 V), `loop_tran` gave `locked` 0 and missed `lock_typical` and `lock_corners`. The settling run on band 5 with trim 20 settles from about 190 ns to a steady loop error of -4.40 ps (the judged window's mean), and the modulator's residue moves its 8-cycle means between -2.4 and -5.8 ps. The worst 8-cycle mean in the judged window was -5.77 ps against the verdict's 5 ps, so the settling time also ran into the window, and the rerun with the window at 640 ns read the same. The rms over the window was 9.18 ps (bound 20 ps), `vctl` 0.373 V inside the 0.285 to 0.475 V window, no slip and no ratio error. The transistor pair passed (half-difference -2.54 ps against the model's -2.92 ps, `loop_gain_ratio` 0.953), and so did `model_agreement` (17.15%). The other three crossings lock (ss_cold, ss_passives, ff_passives). Record: the crossing run of `loop_tran` at ff_hot (commit cb5eb0b).

## Cause
A static offset, not a failure to settle. At the plain corners the worst 8-cycle means in the window were 2.06, -1.47 and -3.48 ps at tt, ss and ff (clean-clone CI run of 59d7187), and at ff_hot the offset alone is -4.40 ps, which leaves the modulator's ±1.4 ps of 8-cycle residue no room under the 5 ps bound. The offset comes from the pump and PFD at the lock point (up and down pulses of unequal charge at 0.373 V with a 0.665 V supply at 125 C). Which of the pump's source headroom, its replica's offset or the PFD's reset skew carries it was not separated.

## Fix
Open. Since R42 the lock verdict prints the steady offset (`offset_ps`) apart from the wander about it (`wander_ps`), and runs the later window only when the wander has not settled, because a later window cannot move an offset; the ±5 ps bound is unchanged, so this crossing still fails, now on its offset. The pump's current sources are among the devices drawn longer than 20 nm, and the gate-length rework redraws them and runs the crossings again, so the offset is taken up there. The crossing stays on the pending list.
