# Closed loop: no operating point

## Seen
With every block on transistors, the transient's operating point failed at tt. Dynamic gmin stepping, true gmin stepping and source stepping all failed, with singular-matrix warnings on nodes of the divider, the PFD and the pump. Raising `itl1` and `itl6`, a shunt of 1e8 to 1e12 ohm, an `.ic` on the PFD store nodes and a divider powered up from zero each changed which nodes were named, and none gave an operating point without a singular-matrix warning, which the bench's runner rightly treats as fatal.

We then started the run from zero with `uic` and powered every supply up in 100 ps. That start converged, but the loop never locked. The control voltage fell from 0.40 V to 0.29 V and stayed there, with the oscillator 8% slow.

## Cause
The loop has no unique DC solution, because the PFD and the divider are latches with keepers and the oscillator has an unstable equilibrium. After a power-up from zero, the pump's source gate `vbp` sits at the rail and its replica amplifier, compensated by 8 pF, slews it down by about 6 mV in 10 ns (0.70 V to 0.64 V in 100 ns, against 0.48 V at its operating point). Until it gets there the pump can sink but hardly source, so the loop can only pull the control voltage down.

## Fix
The bench finds the operating points of two groups of blocks on their own, with `vctl` held at the preset and the pump switched off: bias, pump, filter and tap source in one, and bias, oscillator and output buffer in the other. The closed loop then starts with `uic` from those node voltages, with the PFD store nodes precharged and a 10 mV imbalance on the oscillator outputs. The divider is powered up 10 ns later, once the oscillator runs. Each group's operating point still fails under one set of options for about one preset in fourteen, so three sets are tried in turn.
