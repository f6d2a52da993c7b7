# mash3: "Timestep too small" next to the XSPICE bridges

The d_cosim deck of `tests/test_mash.py` ran at a maximum step of 5 ps. When we checked it against a finer step, every run at 1 ps stopped with `Timestep too small` and a step of about 1e-24 s. The failures came either at a breakpoint of the clock's pulse source (for example 4.5 periods in) or at the moment the modulator's output event reached the `dac_bridge` (clock edge plus the 40 ps output delay). A deck with the same clock and bridges but with plain `d_buffer` gates in place of `d_cosim` failed in the same way, so the cause is in the XSPICE event scheduling and not in the Verilator library.

XSPICE forces the analog step onto its next event time. When that time is a rounding error away from a breakpoint of a source, the forced step is far below one unit in the last place of the current time, and the step control gives up. The default `minbreak` at a 1 ps maximum step is evidently too small to merge the two points.

`cosim.mash_lines` now adds `.option minbreak=1e-15`, which merges breakpoints closer than 1 fs. Each run below covered 200 cycles after reset and was compared bit for bit with `model/mash.py`. The table gives the clock periods tried.

| Maximum step | Default minbreak | minbreak = 1e-15 |
|---|---|---|
| 0.5 ps | not run | match at 4.0, 3.7 and 2.81 ns |
| 1 ps | stops at 4.0, 4.4, 4.1, 3.9, 3.33, 3.01 and 2.83 ns | match at the same seven periods and at 3.7 and 2.81 ns |
| 2 ps | match at 2.8 ns, stops at 2.81 ns | match at 4.0, 3.7 and 2.8 ns, stops at 2.81 ns |
| 5 ps | match at 4.0 ns | match at 4.0, 3.7 and 2.81 ns |

The one remaining failure, at 2 ps and 2.81 ns, comes at the final time point (575.43 ns), for every `minbreak` we tried (default, 1e-16 to 1e-14). Moving the stop time by 0.37 ns lets it finish. A bench that sees this error at its last point should move its stop time off the clock grid.
