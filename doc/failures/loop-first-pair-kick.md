# Closed loop: the first PFD event pulls vctl down, by an amount that depends on the step

## Seen
At tt, in the settling run, the early reference edge that answers the divider's power-up edge arrives within 1 ps of it. Both PFD outputs fire and reset, so the pump should deliver almost no net charge. Instead `vctl` falls by 13 mV within 90 ps (about 15 fC out of C2) while the filter's inner node stays put. The oscillator then runs slow for several cycles, and the loop error climbs from the 200 ps step to about 285 ps before it turns. At a 1 ps maximum step the same event takes 10 mV, and the trajectories differ by up to 50 ps during the settling (`doc/runs/loop_tran_step_check.txt`). At 2 ps and 4 ps the drop is the same. The loop model has no such kick, which is most of the 141% `step_error_pct` at tt.

## Cause
Not established. It happens only at the first PFD event after the start from operating points. Its dependence on the step points at the first switching of the pump from its initial conditions rather than at a charge that the pump delivers every cycle, because a 15 fC error every cycle would show as a static phase error of about 300 ps, and the locked loop shows 3.4 ps.

## Fix
Open. The next step is to give the pump and PFD a few idle reference cycles with matched edges before the early pair, so that the first event that counts starts from their periodic state, and to rerun the step check.

## Later
Most of the kick was the pump's bias input starting at the supply: the run's `.ic` lines took `icp` from the oscillator group's operating point, in which the pump is left out (see the note on the pump's bias input). With that repaired, the same event at tt in the settling run (4 ps step, band 12) pulls `vctl` from 0.4030 V to 0.4001 V, 2.9 mV, and `step_error_pct` fell from 141% to 26.1% (loop_tran bench run at tt). The rest has a likely cause, found in a stand-in run alone at tt with the pump's nodes written out (band 12, trim 19, 4 ps step): the stand-in run starts with `uic`, and in its first picosecond the bias block leaves its operating point, `iref` from 0.437 V to 0.517 V and the mirror gate from 0.271 V to 0.391 V, with the bias rail at 0.626 V at the first point. At 10 ns `iref` is still 0.490 V, the mirror gate 0.221 V and the pump's bias input 0.377 V against 0.311 V, so the pump's sink current is about half as large again, and its first event delivers -3.5 fC. Two repairs were tried and neither is kept. Behavioural conductances that held every node with an `.ic` value at it for 50 ps made the run crawl, and held on the five bias nets alone at 0.1 S they did not hold `iref` (0.481 V at 20 ps). The same run without `uic`, which the transistor run uses, found its operating point but then crawled once the divider powered up (60 s of CPU for 0.6 ns).

## Fix
The stand-in runs no longer start with `uic`. They start as the transistor run does: the `.ic` values from the operating points of the bias blocks hold their nodes while ngspice finds the operating point of the rest, the devices' inner nodes included. The crawl seen before without `uic` did not come back: the stand-in run's first 18 ns at tt (band 12, trim 19, 4 ps step) took 9.4 CPU seconds against 9.0 with `uic`, and its cause was not found. In that run the bias block holds its operating point (`iref` 0.4374 V and the mirror gate 0.2713 V from the first point to 17 ns, the pump's bias input 0.311 V), and `vctl` stays at 0.40403 V up to the divider's power-up, where the `uic` run had fallen to 0.40208 V. In the `loop_tran` bench run at ff that followed (band 6, trim 20, 4 ps step, with the charge tolerance of the fast-corner note), the first pair, 2.6 ps apart, moved `vctl` by +0.3 mV, and the settling run's loop error stayed within 9 ps of the model's over the first five cycles.
