# cp: a dump buffer whose offset does not follow out

## Seen
The pump's dump buffer is a five-transistor NMOS-input amplifier in unity gain. At ff, 125 °C and 0.665 V its offset ran from +12.8 mV at the window's low end (0.285 V) to −1.9 mV at its top (0.475 V), and the closed loop, which locked near 0.37 V there, settled to −4.13 ps and lost the lock verdict. The loop note for that crossing gives the figures.

## Cause
The buffer's gain is only about 18 at 20 nm, and its plus side holds its drains at fixed voltages while the dump side moves with `out`. We split the two halves in the tail deck. NMOS cascodes alone on the input pair, with their gates at `dump`, moved the low end from +12.8 to between +14.4 and +10.2 mV (512 to 2048 fins). A low-voltage cascode on the PMOS load alone moved it to +8.8 mV. So the load's drain-voltage difference is the larger part, and the input pair's the rest.

At ff and 125 °C the input pair needs only about 80 mV of gate drive, so its tail sits 80 mV below `out`. The minus input therefore runs with about 80 mV across it, close to the 100 mV that weak inversion needs there, while the plus input has over 250 mV. That difference is fixed rather than following `out`, and it leaves a few millivolts that no cascode can remove, because there is no room for a second device between `dump` and the tail.

## What was tried
Every figure below is the pump bench's tail deck of the idle pump fed from `bias` (schematic, 9 points over the window, no mismatch), with the buffer changed by hand on top of commit b8b1aaa. The ff figures are at 125 °C and 0.665 V, the ss figures at −40 °C and 0.665 V. The margin is the least drain-source voltage of the buffer's tail above the model's saturation voltage at ss.

| Buffer | Added devices | ff low end | ff top | ss low end | ss top | ss tail margin |
|---|---|---|---|---|---|---|
| five-transistor amplifier | 0 | +12.77 mV | −1.87 mV | +2.00 mV | −4.51 mV | 17.1 mV |
| NMOS cascodes (gates at `dump`), 512 fins | 2 | +14.40 mV | −1.81 mV | +2.61 mV | −6.83 mV | 2.3 mV |
| NMOS cascodes, 2048 fins | 2 | +10.20 mV | −1.68 mV | +1.37 mV | −3.30 mV | 9.5 mV |
| low-voltage cascode load (128-fin cascodes, 1-fin bias diode) | 4 | +8.84 mV | −2.25 mV | +1.05 mV | −3.10 mV | 16.6 mV |
| level shift from the mirror into `dump`, plus-side cascode gated from it | 2 | +4.23 mV | −9.27 mV | −2.20 mV | −28.79 mV | 14.6 mV |
| both cascodes, 4096-fin NMOS cascodes (kept) | 6 | +5.36 mV | −2.03 mV | +0.19 mV | −0.98 mV | 10.7 mV |

The level shift matches the input pair's drains exactly, but it takes a gate drive from the mirror's headroom, and at ss the mirror has only 0.19 V at the window's top end. Raising the load cascodes' bias (a 2-fin or 4-fin diode, or half the sink) moved the top end at ff to −2.6 and −4.4 mV, because the mirror's cascode then leaves saturation there.

## Result
The kept buffer is in spice/cp.sp on branch issue32-buffer, commit 6a1e31d. It adds two 4096-fin NMOS cascodes, two 128-fin PMOS cascodes, a 1-fin PMOS bias diode and its 16-fin sink, and five wired nets. Every tail stays saturated over the window at ss and −40 °C, the buffer's tail with 10.7 mV to spare against 17.1 mV before.

| Figure | ff, 125 °C, 0.665 V | ss, −40 °C |
|---|---|---|
| buffer offset, low end to top | +5.36 to −2.03 mV | +0.19 to −0.98 mV |
| static phase without mismatch, low end, middle, top | +2.0, +1.0, −4.6 ps | −4.1, −5.0, −6.3 ps |
| static phase, worst of nominal and 10 seeds | 9.05 ps | 9.56 ps |
| up and down mismatch over codes 8, 16 and 31 | 1.71% | 0.12% |
| mismatch at code 16, worst seed | 1.13% (seed 4) | 1.22% (seed 4) |
| buffer tail current | 28.5 to 33.8 µA | 34.6 to 45.0 µA |
| buffer and replica tail margins | 120.7 and 203.1 mV | 10.7 and 13.4 mV |
| bench CPU | 125 s | 311 s |

These come from `BENCH_JOBS=2 signoff sim signoff/pll.toml pump --corner ff --at temp=125 --at vdd=0.665` and `BENCH_JOBS=2 signoff sim signoff/pll.toml pump --corner ss --at temp=-40` with the pump of commit 6a1e31d (schematic). The static phase without mismatch is the bench's static charge at the three window points over the pump current at code 16. Before the change the same ff run read +9.4, +4.1 and −4.5 ps and 13.69 ps for the worst, and the amplifier note gives −2.7 to −8.8 ps at ss.

In the closed loop at ff, 125 °C and 0.665 V the settling run now holds a steady offset of −1.95 ps with a worst 8-cycle mean of −3.00 ps, so the loop locks, against −4.13 and −5.13 ps before. The loop sits at 0.392 V. The gain ratio is 0.942 and `model_agreement` reads 20.61% against 20%, against 0.949 and 21.55% before (`BENCH_JOBS=2 signoff sim signoff/pll.toml loop_tran --corner ff --at temp=125 --at vdd=0.665`, commit 6a1e31d, schematic with stand-ins, 880 CPU s).

## What it suggests
The cascodes remove most of the offset's slope, but what is left at ff is set by the input pair's small gate drive at 125 °C and by the mirror's cascode leaving saturation at the window's top end. The buffer's offset is now within 1 mV at ss, so the remaining −4 to −6 ps of static phase there comes from the pump's own up and down switching, not from the buffer. The change was not run at tt, at ss with the loop, or with the doubled wire loads, and the buffer's step response through a 500 ps pulse was not checked beyond the pump bench's static runs. Those are the next runs before it can go into the product, along with a look at whether six devices can come down to four (with NMOS cascodes of 2048 fins the offsets grow by about 0.2 mV at ff and 0.3 mV at ss).
