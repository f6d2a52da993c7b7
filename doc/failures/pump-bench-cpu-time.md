# pump bench: past its time-out on a fresh machine

## What was seen
A clean-clone CI run on a fresh machine stopped the `pump` bench at ss at its 40-minute time-out. On the design machine the same bench took 835 CPU seconds at ss (`signoff sim signoff/pll.toml pump --corner ss`), against a budget of 5 minutes a corner.

## Cause
Every transient ran at a 2 ps maximum step, chosen by habit: eleven static runs of 11.4 ns and two curves of 90 ns, each curve with all three window points although the loop model reads one. The vset settling run took 1.5 µs at 20 ps, because a select edge at a longer step makes the OSDI transistors return NaN. The first Newton solve of every deck ran its 5000 iterations before gmin stepping found the operating point, which was over half of a static run.

## Fix
The step is set by the pump's edges, about 15 ps, at 4 ps. Against a 1 ps run at tt it moves the net charge of a cycle by at most 0.2 ps of static phase, and the curve by 0.6 ps (the step-check run record). Steps of 10 and 20 ps were tried and stopped with "timestep too small" on a tie cell's internal node within the first nanosecond. A static run judges its first edge after the operating point, whose charge differs from the next edges' by at most 0.2 ps in a 1 ps run, so it lasts 4.15 ns. Only the worst seed's curve is run, at mid window. The settling run starts from the filter charged to the window's low end with tap 11 selected, so it has no select edge and takes a 2 ns step. The first Newton solve of a pump deck stops at 500 iterations. The bench now takes 105, 135 and 226 CPU seconds at tt, ss and ff on the design machine, against 835 at ss before.
