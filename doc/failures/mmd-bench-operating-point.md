# mmd testbench: no operating point at the slow corner

## What was seen

The first `mmd` run at the slow corner stopped before its first time step. Dynamic gmin stepping, true gmin stepping and source stepping all failed, and the transient operating point ended with "timestep too small" at the kit inverter that drives `fin`. The same deck ran at the typical corner.

## Cause

Every flip-flop in `div23` and the extension flip-flop of `mmd` holds its output with a weak keeper inverter, so the divider has many stable states at DC and a metastable point between each pair. The solver has no unique answer to find, and at the slow corner it did not settle on any of them.

## Fix

The testbench no longer asks for a DC solution with the supplies up. Both supplies ramp from 0 V to `vdd` in 100 ps, so the operating point is the trivial one at zero and the flip-flops fall into a state during the ramp. The warm-up at ratio 16 then brings the chain into step before any output period is checked, and output edges from the ramp itself are dropped. The closed-loop deck will need the same start if it includes `mmd`.
