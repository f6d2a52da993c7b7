# bias: the output gates' filter left the pump's static decks unsettled

## What was seen
With the cascoded bias and the outputs' gates behind a 1 MΩ, 4 pF filter (a pole near 40 kHz), the pump bench failed at ss on the merged design (`BENCH_JOBS=2 signoff sim signoff/pll.toml pump --corner ss`, commit fa24718, schematic). Mismatch seed 2's static deck found its operating point only by source stepping, and over the judged cycle its replica node sat 39 mV under `out` while vbp drifted by 0.54 mV, so the bench rightly gave no figure. At the slow, cold crossing the nominal hold deck failed the same way after the `.nodeset` rerun (replica 268 mV under `out`, `make cross-pump.ss_cold` of fa24718). Each helper branch had passed its own runs, the bias with the first 20 nm pump and the pump with the single-PMOS bias. Only the combination failed.

## Cause
The filter adds a node with a 4 µs time constant to every deck that holds `bias`. An operating point from source stepping or from the transient fallback leaves that node where the search stopped, and no deck of the pump bench runs long enough for it to settle. The same seed 2 deck with the filter shorted converged by dynamic gmin, and its replica stayed within 6 mV of `out` with vbp still (schematic, deck copied from the failed run).

## Fix
The filter is left out, which returns `bias` to the cascoded mirrors alone. The copies do not change, because the filter carried no DC current. The noise of the input mirror's resistor on `ivco` goes back to about 9.3 nV/√Hz at 1 MHz against 8.4 nV/√Hz with the single-PMOS bias and 1.4 nV/√Hz with the filter (the bias note on the copy error gives the run), so the bias noise stays with the tracking work, which budgets it (the design review, R54).
