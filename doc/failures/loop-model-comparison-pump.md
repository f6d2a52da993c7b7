# Model agreement: the model was held against the transistor loop with another pump

## Seen
In the `loop_tran` bench run at ff with the stand-in runs started from their operating points (band 6, trim 20, 4 ps step), the model and the settling run agreed within 9 ps over the first five cycles after the step, then drifted apart, and `step_error_pct` was 21.8% against 20%. The model settled at a mean loop error of +2.5 ps and the transistor loop at -4.2 ps.

## Cause
The model's pump is the worst of the ten mismatch seeds, as its rows require (at ff that seed's up current is 1.9% above its down current, and its current a code is 2.34 uA), but the settling run's transistors have no mismatch draw. Part of the difference between the two trajectories was that choice and not the model's error.

## Fix
`loop_tran` measures the pump's curve and current once more without a mismatch draw, with the same decks, and holds the transistor loop against the model with that pump. The comparison with the worst seed's model is printed beside it and gates nothing. The model's own rows keep the worst seed.

In the clean-clone CI run of 4550fd7 the comparison gives 13.48% at tt, 12.52% at ss and 21.95% at ff with the nominal pump, and 14.12%, 10.77% and 21.89% with the worst seed's, so the pump was not the cause of the miss at ff. There the transistor loop undershoots to about -75 ps against the model's -45 ps. The stand-in oscillator's table is the measured four-point table resampled at five points, which near the lock point at ff gives 3.43 GHz/V against the model's 3.67 GHz/V above 0.384 V and 2.94 GHz/V below; that was the next thing removed (`loop-stand-in-table-resampled.md`).
