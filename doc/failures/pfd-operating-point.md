# pfd: no operating point

## What was seen
The first PFD had dynamic output nodes (`refout`, `fbout`) that float while the clock is low, and its operating point failed at tt. After weak keepers were added it converged at tt and ss but still failed at ff (-40 C), where plain Newton, gmin stepping and source stepping all ended in NaN. A `.nodeset` on the latch nodes did not help. An `.ic` on the latch outputs as well as the store nodes made the matrix singular at the first iteration under some mismatch seeds. Once the pump bench ran ten mismatch seeds, single seeds failed the same way at ff and at ss -40 C, and which seed failed changed with every resizing of the pump.

## Cause
The flip-flop is a latch with a weak keeper, so it has two stable states and a metastable point at DC. The transistor model has no voltage limiting and returns NaN when an early Newton iterate runs far off, and at -40 C the steep subthreshold slope makes that likely. ngspice's last resort, an operating point found by a transient, failed too, because its default step of 100 ns is just the kind of long step that gives NaN (see the vset note on select edges).

## Fix
The keepers stay, so every node of the PFD is driven at DC. A deck that contains the PFD precharges its two store nodes with `.ic v(X.refstore)=vdd v(X.fbstore)=vdd`, the state the PFD enters after any reference edge. The pump bench also runs `optran 1 1 1 10p 100n 0` before each analysis, which leaves the usual steps in place and, where they fail, finds the operating point by a 100 ns transient at 10 ps steps. It raises the iteration limits (`itl1=5000 itl6=5000`) and sets `rshunt=1e12`, because without the shunts the thermal nodes inside the transistor model made the matrix singular in a current sweep. With these every deck of the bench converges at tt, ss, ff and ss at -40 C under all ten seeds. Where the normal operating point converges, the optran line changes no result.

An `.ic` on the bias node `pgate` also let the operating point converge, but it is no fix. The 30 mV between the forced value and the real one kicked the replica loop at the start of the run and moved the measured static phase by 35 ps, so only conditions that match the state the circuit settles to anyway (the store nodes at vdd) are used.
