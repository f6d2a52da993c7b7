# logic: the sequencer waited forever for a divider that gave no edge

## Seen
An Icarus bench of `pll_ctrl` alone on the RTL of commit 796e897 held `fdiv` low, wrote the channel 16 + 1/3 and then `enable` through the register bus as the datasheet's register map gives them, and read the status word 40,000 reference cycles later. It read 0x00131010, which is state 1 (preset) with `locked`, `cal_fail` and every other flag low, and `cal_fail` had never risen (RTL, `iverilog -g2012` and `vvp -n`). The same wait follows an oscillator that has not started, a supply dip at power-up or a stuck divider, so an integrator waiting for `locked` or `cal_fail` waits forever. No transistor corner or band bears on it.

## Cause
`pll_seq` leaves the preset only once the channel word and the modulator's hold have crossed to the `fdiv` side and their acknowledges have come back, and it had no time limit on that wait. Both handshakes are clocked by `fdiv` on the far side, so without `fdiv` edges they never finish. The band search, the trim and the lock wait had the same gap, since each only counts `fdiv` edges against the reference and waits for its own end.

## Fix
In commit 4d9b771 `pll_ctrl` compares the low four bits of the synchronized `fdiv` count with the previous cycle's, and `pll_seq` counts reference cycles without a change in every state from preset to locked. During the preset's crossing an edge does not clear the count, so the crossing itself gets the same limit. At 128 cycles the sequencer goes to the fail state with `cal_fail` and the new status bit `fdiv_missing` (status bit 3) set, and only a restart, an `enable` toggle or a channel write clears them. 128 cycles is 39 times the slowest legitimate `fdiv` cycle (ratio 23 at 1.74 GHz, 13.2 ns, the lowest band at ss and −40 °C) and five times the longest preset handshake at that cycle. The bench above on 4d9b771 read 0x0013107a (state 7, `cal_fail` and `fdiv_missing` set), with `cal_fail` up 131 cycles after the `enable` write. The logic bench's new cases stop `fdiv` before `enable` and 3000 cycles into the band search, see `cal_fail` 131 and 133 cycles after the write and the last edge against 128 to 134 allowed, and lock after a restart with `fdiv` running (`doc/runs/logic_tt.txt`, RTL around the typical loop model). The routed logic grew by 13 flip-flops, 77 cells and 10.3 µm² of cell area and still meets timing (`doc/runs/flow_bench.txt`).
