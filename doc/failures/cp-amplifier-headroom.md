# cp: amplifier tails out of saturation at ss and −40 °C

## What was seen
At the slow, cold crossing (ss, −40 °C, 0.665 V, the window 0.285 to 0.475 V) both amplifier tails of the first 20 nm pump left saturation over the lower part of the window. With `out` at 0.285 V the dump buffer's tail carried 13.1 µA against 38.5 µA at the top end, and the replica amplifier's 2.97 µA against 4.86 µA. The tails' drain-source voltages stood 64 and 56 mV below the model's own saturation voltage there. The buffer's offset ran from +3.35 mV at the low end to −4.68 mV at the top, and the closed loop settled to +3.48 ps with a worst 8-cycle mean of +5.28 ps, which fails the lock verdict (schematic DC decks of the idle pump fed from `bias`, with the first pump's netlist).

## Cause
Both amplifiers had 32-fin NMOS input pairs over NMOS tails copied from the pump's input diode, with the same 100 mV of degeneration. At ss and −40 °C the pair needs about 0.25 V of gate drive, so at 0.285 V the tail node sat near 30 mV, where the tail needs about 160 mV. PMOS input pairs would not help, because the window's top end leaves only 0.19 V to vdd there, less than the 0.285 V that the low end leaves above ground.

## Fix
Both amplifiers keep NMOS inputs, with pairs of 512 fins a side, which lowers their gate drive at the window's low end by about 40 mV at a higher current, and their offset from mismatch. The replica amplifier's tail is 12 fins over half the leg resistor, which leaves it about 35 mV of degeneration. The buffer's tail has no degeneration. It is biased from a copy of the replica amplifier's load into a 16-fin diode, so its current no longer follows a degenerated copy's swing with temperature. That adds two devices and removes one resistor.

With the new pump at ss and −40 °C, the buffer's tail carries 35.0 to 44.8 µA over the window and the replica amplifier's 5.96 to 6.44 µA, at least 17.3 and 13.9 mV above saturation. Up and down match within 0.12% over the window without mismatch and within 1.23% on the worst of ten seeds (`BENCH_JOBS=2 signoff sim signoff/pll.toml pump --corner ss --at temp=-40`, commit 6e5e801, doc/runs/cross_pump_ss_cold.txt, schematic).

The buffer's offset barely changed, from +2.01 mV at the low end to −4.50 mV at the top at ss and −40 °C, and from +11.9 to −3.1 mV at ff, 125 °C and 0.665 V. It is the five-transistor amplifier's systematic offset. The drain of the plus-side device and the load's diode stay put while `out` moves, and the offset's slope at ff hot, about 57 mV per volt of `out`, puts the loop gain near 18 at 20 nm. Stacking the PMOS loads as two 20 nm gates moved it by under 2 mV, and pairs of 1024 fins and more made it larger at 125 °C, so neither was kept.

In the closed loop at ss and −40 °C the settling run now holds a steady offset of +3.03 ps with a worst 8-cycle mean of +4.82 ps, so the loop locks, against +3.48 and +5.28 ps before (`BENCH_JOBS=2 signoff sim signoff/pll.toml loop_tran --corner ss --at temp=-40` with the pump of commit 6e5e801, schematic with stand-ins). That is still 0.03 ps over the 3 ps that the static offset row asks. At tt the offset is +0.52 ps with a worst 8-cycle mean of +2.79 ps, against +0.87 and +3.25 ps before, and the transistor pair's gain ratio is 0.974 (`BENCH_JOBS=2 signoff sim signoff/pll.toml loop_tran --corner tt`, same pump). Without mismatch the pump's static phase at code 16 runs from −2.7 ps at the window's low end to −8.8 ps at its top there, a slope that follows the buffer's offset, so the next step is a buffer whose offset does not follow `out`.
