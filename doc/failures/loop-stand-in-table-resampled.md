# Model agreement: the stand-in oscillator was not the model's oscillator

## Seen
In the clean-clone CI run of 4550fd7, `loop_tran` at ff (band 6, trim 20, 200 ps step) gave a `step_error_pct` of 21.95% against 20%, with the nominal pump's model, and 21.89% with the worst seed's. The settling run undershot to about -75 ps where the model went to -45 ps. tt and ss gave 13.48% and 12.52%.

## Cause
The settling run's stand-in oscillator took the band's measured four-point table resampled at five equally spaced control voltages. Linear interpolation between the new points cut the corner at each measured point, so near the ff lock point (0.39 V) the stand-in's gain was 3.43 GHz/V, where the model, which interpolates the four measured points, has 3.67 GHz/V above 0.384 V and 2.94 GHz/V below. The two loops then had different gains through the settling.

## Fix
`stand_in_table` keeps every measured point and splits the widest segments at their middles until the stand-in's five knots are filled, so the stand-in's f(vctl) is the model's table itself. In the bench run at ff on the working tree after 1792318 (schematic, band 6, trim 20), `step_error_pct` is 16.01% with the nominal pump and 15.00% with the worst seed's, the settling run locks with a worst 8-cycle mean of -3.48 ps, and the transistor run starts 0.019% off the table without a retune.
