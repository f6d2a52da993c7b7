# Transistor pair: the PFD started with up asserted at ss with doubled wire loads

## Seen
With every net at 0.30 fF at ss, `loop_tran` stopped after its settling run because the transistor pair's oscillator "gave fewer than 8 cycles before the divider powered up" (band 22, trim 21, `make wireload` of 70f24e6). Run again on 796e897 (`BENCH_JOBS=1 signoff sim signoff/pll.toml loop_tran --corner ss --at cwire=0.3f`, schematic), the pair's first probe started from the preset at 0.3907 V, but `vctl` rose to 0.5742 V by 7 ns, 183 mV before the divider powered up. The oscillator then read 4.338 GHz between 5 and 7 ns against the channel's 4.083 GHz. The retune moved `vctl` by −90 mV along the table's gain at the preset, to 0.3006 V, where the second probe gave 7 rising edges in the same 2 ns (3.83 GHz), and the bench stopped. The oscillator itself started within a nanosecond in both probes.

## Cause
The PFD started with up asserted (0.558 V at the first point and 0.665 V by 200 ps, with upb at 0 V), so the pump sourced from the start. The `.ic` lines held the flip-flops' store nodes but not their outputs, and each output sits on a latch with a weak keeper, so the operating point chose its state. In that probe dynamic gmin stepping failed and true gmin stepping found an operating point with the ref flip-flop set. In the settling run of the same bench, the PFD started idle and `vctl` moved by 0.11 mV before the divider powered up. The retune then made it worse, because it read a frequency taken far from the preset.

## Fix
The closed-loop runs now hold the outputs of both flip-flops (`refout` and `fbout`) high in their `.ic` lines as well as the store nodes, so the PFD starts idle whatever the operating point's search does. Every probe also checks that `vctl` moves by under 2 mV before the divider powers up, and otherwise stops with a message that names the PFD's start. In the bench run that followed (commit cd421b5, `BENCH_JOBS=1 signoff sim signoff/pll.toml loop_tran --corner ss --at cwire=0.3f`, schematic, doc/runs/slow_corner_wireload.txt), the first probe found its operating point by dynamic gmin stepping, kept up at 0 V and moved `vctl` by 0.10 mV before the divider powered up. The oscillator read 4.0953 GHz, the retune moved `vctl` by −4.23 mV, and the pair started 0.0009% off the channel. Both ten-cycle runs counted every period, and the bench gave every figure:

| Figure | ss, 0.30 fF |
|---|---|
| `step_error_pct` (model agreement) | 12.65% |
| `gain_ratio` | 0.9594 |
| `power_mw` | 5.20 mW |
| `locked` | 0 |

`locked` is 0 because the settling run with stand-ins has a steady offset of 3.22 ps, whose 8-cycle means reach 5.21 ps against 5 ps. Before the change the same run read 3.19 and 5.17 ps, so the held outputs moved it by 0.04 ps at most. That offset is the pump's static offset at the slow corner, not the pair's start.

At tt and ss with the normal wire load the held outputs leave the loop as it was (cd421b5, `signoff sim signoff/pll.toml loop_tran --corner tt` and `--corner ss`, schematic, in the same record), against the clean-clone CI run of 408f75c:

| Figure | tt | tt, CI | ss | ss, CI |
|---|---|---|---|---|
| settling offset | 0.87 ps | +0.87 ps | 1.13 ps | +1.14 ps |
| lock | 1 | 1 | 1 | 1 |
| model agreement | 14.33% | 14.2% | 12.97% | 12.8% |
| gain ratio | 0.9871 | 0.9822 | 0.9684 | 0.9657 |
| power | 5.573 mW | 5.57 mW | 5.176 mW | |

