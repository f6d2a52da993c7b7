# edge noise: the buffer's half-charge check fails at 200 steps a period

## Seen
`make noise` at tt (12.8, band 6, design trim 17, commit c869d36) stopped on the buffer's kick check: the full and half charge at `xbuf.zp` differed by 6.5% of the largest sensitivity, over the 5% limit. On the earlier drive from a `loop_model` run the same check had passed at 4.5%. The delay per charge at `xbuf.zp` jumped from point to point across the edge's window, up to 1.4e4 s/C at one instant where finer runs read 8.9e3 to 9.4e3.

## Cause
The time step. At 200 steps an oscillator period a step is 1.56 ps, longer than the 1 ps kick and a fifth of the buffer's 8 ps rise. At 400, 800 and 1600 steps the same sensitivity is smooth and the three runs read 8.9e3, 9.4e3 and 9.2e3 s/C at that instant, so the jumps at 200 came from the time grid, not from the buffer. Which part of the step's error (where a kick lands against the grid, or the edge's crossing between points) carried it was not separated.

## Fix
The buffer's kicks take 800 steps an oscillator period (`Block.steps` in `bench/edge_noise.py`); the divider's stay at 200. The check then agrees within 0.14%, and the edge's sigma reads 108.3, 103.3, 107.5 and 106.8 fs at 200, 400, 800 and 1600 steps (`doc/runs/edge_noise_step_check.txt`, schematic).

Corner tt, band 6.
