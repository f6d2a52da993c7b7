# logic: the model's pump ran before the logic was in reset

## Seen
The first `logic` bench build under Verilator stopped at 2 ns, on the first reference edge, with the model's "the pump runs with trim 0" assertion. It happened on the typical table with every case, before any register write.

## Cause
Verilator is two-state and starts every flop at 0. The reset synchronizer's output therefore starts low with no falling edge, so the refclk-domain flops of `pll_ctrl` only took their reset on the first reference edge. In that same time step the model read `hold` low and `trim` 0 and started a pump pulse. Icarus starts the flops unknown and sees the falling edge, so the reset test did not show it.

## Fix
The bench gives the model the reference from its fourth edge on, and starts the model's divider at 30 ns with `+first_divider_s`, after reset has reached both clock domains. The logic itself is unchanged, since real flops take the asynchronous reset as soon as `rst_n` falls.
