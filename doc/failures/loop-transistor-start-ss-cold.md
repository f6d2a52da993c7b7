# loop_tran: transistor pair without an operating point at ss and −40 °C

## What was seen
With the pump's new amplifiers, `loop_tran` at the slow, cold crossing finished its settling run and then stopped on the first deck of the transistor pair (`transistor_first_edge`). Every stepping method failed, and the transient fallback stopped with a timestep too small at its first point. The failed searches named nodes of the divider and the kit cells (`xcore.xdiv.xcell1.swallow_xf`, `xcore.xdiv.xcell3.mod_x`, the clock load's inner node and the tie cell `xtie_s1`), none of the pump. The run with the first 20 nm pump at the same crossing got through this deck (doc/runs/cross_loop_tran_ss_cold.txt), so `step_error_pct` and `gain_ratio` have no figure there with the new pump (`BENCH_JOBS=2 signoff sim signoff/pll.toml loop_tran --corner ss --at temp=-40` with the pump of commit 6e5e801, schematic).

## Cause
Not established. The deck's `.ic` values for the pump come from the pump group's own operating point and sit where the DC sweep of the pump puts them (vbp 0.398 V, replica 0.387 V, dump 0.386 V, with `vctl` at 0.3875 V), so the pump starts settled. The bench's own comment on its group operating points notes failures for about one preset in fourteen under one set of options, and this start may be of that kind.

## Fix
The pair's decks now hold the PFD's flip-flop outputs idle as well as its store nodes (see the note on the pair's start with doubled wire loads). With that, the same crossing on the merged pump and bias starts the pair and locks, with a gain ratio of 0.959 and 11.69% against the model (`make cross-loop_tran.ss_cold`, commit b6d938a, schematic with stand-ins).
