# cp: devices redrawn at the 20 nm gate

## What was seen
With every device of the pump at l=20n and the fins and resistors unchanged, the pump still worked at tt, but at ss its up current at code 8 stood 3.0% above down at the top of the control window (nominal mismatch 3.04% against 0.79% with the long devices). The replica amplifier had driven vbp to 25 mV below vdd and could not turn the source down any further. The worst mismatch seed also rose from 1.51% to 1.86% at tt, and the code 16 current rose from 40.7 to 42.0 µA.

## Cause
At the same gate voltage one fin of a 20 nm device carries about 16 times the subthreshold current of a 320 nm one. The sink legs and tails follow their own diode, so they simply sit at a lower gate voltage. The source's gate is the amplifier's output, which cannot rise above vdd, and 4096 fins of 20 nm PMOS carry about 17 µA at ss and 27 µA at ff and 125 °C with no gate drive, which is close to code 8's 22 µA.

## Fix
The trim legs, their replicas, the input diode and both amplifier tails keep their old fins and degeneration at l=20n. They sit deeper in weak inversion, which leaves their gm/I and their share of the mismatch as before. The source and its replica went to 2048 fins over 1 kΩ in place of 4096 fins over 500 Ω. At 2048 fins the amplifier keeps its gate in control at code 8 at 125 °C, and the extra degeneration keeps one sigma of the source at 0.56% of up against down at ff, against 0.58% with the long source. The larger drop across the resistor left code 31 short of headroom at the top of the window at ss, so the up switches and their replica went from 16 to 32 fins. The replica loop also settles better than before. A 20 mV step on `out` at ff now overshoots by 25% and dies out within two swings, where the long pump overshot by 49% and rang for five (short runs of the bench's current deck, as are the sensitivities here).

## Figures
The figures come from the schematic. "Before" is the long-gate pump of f0bc667 (the same pump as 49a9b26) and "after" is commit 0ae4e3d, each from `signoff sim signoff/pll.toml pump` at the corner named, and at ff, 125 °C and 0.665 V from the same bench with `--at temp=125 --at vdd=0.665`, the column named ff hot. Both ran with the 20 nm draft of the bias block that was then in the tree. The draft delivers 10.15 µA to the long pump at tt, and that is one reason why the before figures differ from the CI run of 49a9b26.

| Figure | CI 49a9b26 tt / ss / ff | Before tt / ss / ff / ff hot | After tt / ss / ff / ff hot |
|---|---|---|---|
| static phase error, ps (max 50) | 16.9 / 17.2 / 16.5 | 16.6 / 16.7 / 16.2 / 15.6 | 15.4 / 16.4 / 14.8 / 13.7 |
| reference spur at ss, dBc (max −33, stretch −38) | −77.6 | −76.2 | −79.6 |
| worst seed mismatch at code 16, % | 1.57 / 1.44 / 1.88 | 1.51 / 1.33 / 1.81 / 1.56 | 1.67 / 1.57 / 2.02 / 1.96 |
| nominal mismatch over codes 8, 16, 31, % | 0.11 / 0.54 / 0.05 | 0.12 / 0.79 / 0.06 / 0.35 | 0.22 / 0.80 / 0.22 / 1.70 |
| worst seed current a code, µA | 2.34 / 2.23 / 2.34 | 2.46 / 2.50 / 2.48 / 2.67 | 2.55 / 2.62 / 2.57 / 2.91 |
| spread of code 16 current over the window, % | | 0.84 / 1.28 / 0.80 / 1.32 | 1.80 / 2.19 / 2.05 / 2.65 |
| cpu_s | 113 / 130 / 157 | 66 to 83 / 106 / 155 / 88 | 77 to 87 / 96 to 116 / 134 to 145 / 71 |

Both rows are met at every corner, and both moved the right way.

The worst seed's mismatch rose by 11 to 18%. Seed for seed, the legs and the source add what they did before. The legs kept their fins, and the source's draw grows by the square root of two at half the fins, as fast as its doubled degeneration cuts the current that a millivolt of it moves. The replica amplifier's offset between replica and `out` now costs three times as much (0.18% of up against down per sigma at ff, against 0.06%), because the 20 nm source and legs follow their drain voltage. An input pair of 128 fins in place of 32 brought the worst seed down by only 0.03 to 0.04 points at tt and ff, so the pair stays at 32 fins.

The current over the window is about twice as steep, for the same reason. The legs' current rises with their drain voltage, and 100 mV of degeneration divides that by about four. More degeneration would need headroom at the window's low end at ss, where the code 31 leg already has only 95 mV across it.

The current a code is 3% above the long pump's with the same bias. The 20 nm legs run at a higher drain voltage than their diode and carry 4.07 times its current at code 16, where the long legs carried 4.01 times.

At ff, 125 °C and 0.665 V code 8 carries 1.7% more up than down current at the top of the window, against 0.35% before, because vbp sits 45 mV below vdd there and the amplifier's mirror leaves saturation. Code 16 is at 0.35% there, and the worst seed at 1.96%.

The time points of every deck are the same as before and so is the device count. The CPU times were taken on a shared machine, where a repeat of the same deck varied by up to 25%. Two runs of the long pump at tt gave 66 and 83 s.

## Static offset
The pump's own static offset at zero phase offset runs from about +3 ps at the window's low end to −7 ps at its top at tt, ss and ff, before and after the redraw. At mid window, where the loop sits, it is −2.1, −1.8 and −1.2 ps at tt, ss and ff, and +0.8 ps at ff, 125 °C and 0.665 V, against +2.2 ps with the long pump. The slope comes from the dump buffer. It holds `dump` 5.5 mV above `out` at the low end and 3.7 mV below at the top at tt, and every switching event shares that difference between `out` and the head and tail nodes. With an ideal buffer in its place, the offset is flat at −2.2, −2.7 and −3.4 ps over the window at tt (short runs of the bench's nominal static deck, as are the trials below). Stacking the buffer's input pair and loads in 20 nm gates moved its offset by at most 3 mV, so a buffer that tracks `out` across the window is still to be designed. The up switches' width also tilts the offset. At 64 fins the top end fell to −12 ps, which is why they stop at 32. Down switches of 32 fins in place of 16 raise the whole curve by about 2.7 ps. With the ideal buffer and 32-fin down switches together, the offset stays within 0.9 ps over the window at tt and at ff, 125 °C and 0.665 V. The down switches are left at 16 fins here, because without such a buffer they move the low end to +5 ps.
