# pump bench: static phase read from an unsettled replica loop

## What was seen
Two static decks found no operating point: mismatch seed 9 at ss and −40 °C, and seed 8 at ff with the passives at 1.15. ngspice fell back to its 100 ns transient from zero (optran), and `static_phase_error` read 391 and 284 ps. Rerun by hand with the first 20 nm pump, the seed 9 deck at ss and −40 °C read −13.1, −14.0 and −14.7 fC over the judged cycle against about −0.2 to −0.4 fC settled. The same deck with the new pump, probed, failed the same way: every window point's replica node and dump node sat near 0 V and vbp near 0.61 V, where it settles at 0.42 V.

## Cause
The fallback starts every capacitor at zero, so `Ccomp` starts vbp at the supply with the source off. The replica amplifier then pulls vbp down at its tail current into 8 pF, 0.6 mV/ns there, and would need about 330 ns where the fallback runs 100 ns. The bench read the charges whatever state the run started in.

We checked for a second DC solution of the pump. A DC sweep of the idle pump and `bias` under seed 9's netlist at ss and −40 °C, run up and then down the window, gave the same solution at every point with the first pump and with the new one (buffer offset +4.50 mV at 0.275 V and −3.51 mV at 0.465 V both ways, first pump). The state that the fallback leaves is a slew, not a solution, since vbp still moves 3 mV a cycle. Given a `.nodeset` of each pump's replica node and dump node at its window point, the same seed 9 deck converged by dynamic gmin with either pump, to −0.16, −0.28 and −0.40 fC with the first one. The only other stable states in these decks are the PFD's, which `.ic` sets. The singular matrix lines of the failed searches name nodes of `bias` and of the stand-in diode on its `ivco` output (`xbias.nturn`, `x1.vco`), not of the pump. With the first pump, seed 8 at ff with the passives at 1.15 then stopped 4.6 ns into the transient with a timestep too small on the reference inverter, so its settled figure could not be read. The new pump's seed 8 deck there converges by dynamic gmin.

## Fix
Every static deck now writes each point's replica node and vbp. Over the judged cycle the replica must stay within 20 mV of `out` and vbp must move by less than 1 mV, or the deck gives no figure. Settled decks read at most 9.6 mV and 0.15 mV at ss and −40 °C. A deck whose operating point came from the fallback and fails that check runs once more, with a `.nodeset` that starts each pump's replica node and dump node at its own window point and, behind it, a 500 ns fallback at a 100 ps step. If that fails the check too, the bench fails.

A first version gave every static deck the `.nodeset` from the start. At ss and −40 °C seed 9 then converged, while seed 8 and the held nominal deck still fell back, and the longer fallback settled both, seed 8 to within 3.7 mV of `out`, the same to 0.1 mV as a 500 ns fallback at 10 ps. The two reruns cost 61 CPU s of the bench's 321 (schematic, `BENCH_JOBS=2 signoff sim signoff/pll.toml pump --corner ss --at temp=-40`, the design of commit 6e5e801). But the same `.nodeset` changed decks that had worked: at ff seed 1's static deck stopped with a timestep too small 0.57 ns in, on the PFD's down delay node, and with the passives at 1.15 seed 7's stopped 77 ps after the judged cycle's reference edge, on the reference inverter. So the decks now start as they did, and only the rerun takes the `.nodeset`. A static deck that stops on a timestep runs once more under the pump's retry options, which is how seed 7's deck then ran through (11.2 ps of static phase on the worst seed, commit 42fc4a0). At ff with the final bench, seeds 1 and 2 ran through on that retry, and seed 8's deck fell back unsettled and settled on its rerun, for 10.0 ps of static phase on the worst seed in 183 CPU s (`BENCH_JOBS=2 signoff sim signoff/pll.toml pump --corner ff`, commit a02182a, schematic). At ss and −40 °C the final bench reran seeds 4, 8 and 9. Seeds 4 and 9 then converged by dynamic gmin in 11 CPU s each, and seed 8 settled on the longer fallback in 46 CPU s, for 12.5 ps of static phase on the worst seed and 372 CPU s in all (doc/runs/cross_pump_ss_cold.txt, commit a02182a).
