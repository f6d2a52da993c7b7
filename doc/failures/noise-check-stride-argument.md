# Noise kicks: the half-charge check's stride reached the wrong argument

## Seen
The first `loop_model` run at tt with the half-charge check on ten kicks (`signoff sim ... loop_model --corner tt`, 2026-12-24) stopped in the kick runs with numpy unable to allocate 140 TiB for the kick times.

## Cause
Each kick job gained a third item, the stride, and the jobs were still spread into `run_kicks` by position ahead of the folder, label and step. The stride landed in `folder`, and the time step of 1.6 ps landed in `stride`, so `KICKS // stride` asked for about 2e13 kicks. The unit tests of `kick_times` and `agreement` called them directly and did not pass through `measure_oscillator`.

## Fix
`measure_oscillator` names the stride when it calls `run_kicks`, and a test runs `measure_oscillator` with `run_kicks` replaced, checking that every node, charge and stride arrives in its place with the folder, label and step; the old call fails it. The rerun gave the rows in `doc/runs/loop_model_tt_table3ps.txt`.
