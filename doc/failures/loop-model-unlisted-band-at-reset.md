# loop_model: the logic's band before reset is a code the parameter file does not list

## Seen
In the `loop_model` run at ss with the oscillator measured only at the codes that band search reaches (`signoff sim signoff/pll.toml loop_model --corner ss --out build/h_table/ss2`, schematic), every grid channel from 12.8 to 19.2 failed calibration at time zero with `pll_analog: band 0 is selected but .../params.txt does not list it`. The file listed codes 8, 11 to 16 and 20 to 31. The spur runs with static codes were not affected and gave −45.1 dBc.

## Cause
With the logic, `pll_ctrl` drives band 0 from time zero until its synchronized reset takes effect on the first reference edges, and only then the preset band 16. The model checks the band on every change of its codes and whenever the oscillator runs for a positive time, so those first nanoseconds on band 0 stop the run. With every code listed the same interval passes unnoticed, because band 0 has a table then.

## Fix
The model must check the band, and compute the oscillator's frequency, only from the moment its cycles count, which is the divider's first edge at 20 ns, well after the logic leaves reset. Listing code 0 as well would hide the fault rather than fix it. With the check held back to the divider's first edge in a copy of the model, the parameter file of the run above locks every grid channel on bands 13, 15, 22, 26 and 30 with trims 17, 17, 19, 20 and 22, a least margin of 56.0° and a crossover of 6.89 to 7.14 MHz (model).
