# bedframe-pll

bedframe-pll is a fractional-N clock generator for the core and fabric clocks of a system-on-chip. It multiplies a 250 MHz reference to any frequency from 3.2 to 4.8 GHz (N = 12.8 to 19.2) on ASAP7 low-threshold FinFETs at 0.7 V ±5%, from −40 to 125 °C. The oscillator has no spiral: it is a gyrator-C active inductor whose coarse bands come from binary-weighted triode legs and whose fine tuning adds gyrator bias current through a one-transistor V-to-I. Every analog block is a hand-written transistor subcircuit simulated in ngspice. The control logic (start-up sequencer, band search, pump trim, lock detector, registers and the MASH modulator) is SystemVerilog, and the modulator runs inside the transistor loop through `d_cosim`. A real-number SystemVerilog model of the analog side, fed from each corner's block simulations, closes the loop around the same logic for cold start, calibration, margin and spurs.

```
 refclk ──►┌─────┐ up/dn ┌────┐ vctl ┌─────┐ outp/n ┌──────────┐   clkout
           │ pfd ├──────►│ cp ├──┬──►│ vco ├───────►│ cml2cmos ├──┬──────►
   ┌──────►└──▲──┘       └─▲──┘  │   └──▲──┘        └──────────┘  │
   │ fdiv  hold            │trim │ lpf  │ band                      │
   │                       │     │ vset │                           │
   │   ┌───────────────────┴─────┴──────┴─── control logic         │
   └───┤ mmd (4 × div23 + extension) ◄── n[4:0] ◄── mash3 ◄─ fdiv  │
       └───────────────────────────────────────────────────────────┘
```

## Results

Every figure below comes from the clean-clone run of `.ci/run` on commit 49a9b26, run as `signoff run signoff/pll.toml` on 2 cores of an 8-core machine (`taskset -c 0,1`, empty HOME), unless a row names another run. "Schematic" means transistors simulated from the SPICE netlists with 0.15 fF on every internal net, and no extracted layout. "Model" means the real-number loop model fed from that corner's own block simulations. Each row's bench can be run alone as `signoff sim signoff/pll.toml BENCH --corner CORNER`.

The corners are tt (0.70 V, 25 °C), ss (0.665 V, 125 °C) and ff (0.735 V, −40 °C). The specification's ±15% spread of resistors and capacitors rides on the parameters `rfac` and `cfac`, which every netlist reads: 1.15 at ss and 0.85 at ff. On ASAP7 a corner's `res` can only be `typ`, so sign-off prints "no corner sets res", and that note is expected.

| Row | Limit | tt | ss | ff | Bench | Source |
|---|---|---|---|---|---|---|
| Lowest band's low end, worst of 10 seeds | ≤ 3.2 GHz | 2.506 | 2.416 | 2.987 | `vco` | schematic |
| Highest band's high end, worst of 10 seeds | ≥ 4.8 GHz | 7.050 | 5.013 | 9.650 | `vco` | schematic |
| Least overlap of adjacent bands, worst of 10 seeds | ≥ 0.334 | 0.739 | 0.793 | 0.688 | `vco` | schematic |
| Ratio errors at the faster of 5.28 GHz and band search's fastest clock, with the bits changed early and at the SDC's latest, ratios 9 to 23 | 0 | 0 of 28 | 0 of 28 | 0 of 28 | `mmd` | schematic |
| Static phase error before trim, worst of 10 seeds | ≤ 50 ps | 16.9 | 17.2 | 16.5 | `pump` | schematic |
| Reference spur, integer channel, worst of 10 seeds | ≤ −33 dBc (ss) | | −77.6 | | `pump` | schematic |
| Worst fractional spur over the fraction grid | ≤ −35 dBc | −43.8 | −45.1 | −42.4 | `loop_model` | model |
| Least phase margin after trim over the channel grid | ≥ 50° | 56.4 | 56.0 | 54.8 | `loop_model` | model |
| Crossover after trim over the channel grid | 6 to 10 MHz | 7.34 to 7.60 | 6.78 to 7.15 | 7.61 to 7.86 | `loop_model` | model |
| Grid channels where calibration fails | 0 | 0 | 0 | 0 | `loop_model` | model with the logic |
| Longest time from enable to lock (stretch) | | 55.7 µs | 55.8 µs | 55.7 µs | `loop_model` | model with the logic |
| Closed loop locks on 16 + 1/3 | 1 | 1 | 1 | 1 | `loop_tran` | schematic (settling run and transistor pair) |
| Model against the transistor loop, largest difference over the settling | ≤ 20% of the step | 13.3% | 11.3% | 17.4% | `loop_tran` | model against schematic |
| Transistor loop's gain against the model's, from the pair (project row) | 0.9 to 1.1 | 0.986 | 0.966 | 1.043 | `loop_tran` | model against schematic |
| IP power in lock, analog | ≤ 16 mW | 5.49 | | | `loop_tran` | schematic |
| Logic bench failures, calibration-failure case, unknowns after reset | 0, 1, 0 | 0, 1, 0 | | | `logic` | RTL around the model |
| Integrated jitter, 10 kHz to 125 MHz, worst grid channel (12.8) | ≤ 20 ps (stretch 14) | 8.39 ps | | | `loop_model` | model with measured noise, estimate |
| Logic setup slack, worst of the flow's slow and fast corners, `fdiv` at 1.34 ns | ≥ 0 | +135.0 ps (slow; +537.1 fast) | | | `flow` | routed logic, OpenSTA |
| Logic hold slack, worst of the flow's slow and fast corners | ≥ 0 | +20.9 ps (fast; +48.3 slow) | | | `flow` | routed logic, OpenSTA |
| Logic route violations | 0 | 0 | | | `flow` | routed logic |
| Logic power at the typical corner, 250 MHz, logic bench's activity | ≤ 16 mW | 0.513 mW | | | `flow` | routed logic, OpenSTA |
| IP power in lock, analog and logic (goal) | ≤ 16 mW | 6.00 | | | `loop_tran`, `flow` | sum of the two rows |

Integrated jitter is an estimate from simulated impulse sensitivities and device noise, described under Noise and jitter below. The logic's slack, routing and power rows come from the `flow` bench, the stock OpenROAD flow on the logic with OpenSTA on the routed netlist (Control logic below). Every open row is in `signoff/pending` with its reason.

The clean-clone CI run on commit 49a9b26 ended in SIGNOFF PASS: 24 of 24 specification and project rows, the one goal and 4 of 4 planted faults, with `loop_tran` locked at all three corners. Every row's figure equals that of the run of efc4b48 to the digits shown, except the flow's rows, which that run did not have; the `vco` bench now reads each band at the window ends alone, which moved two figures below that no row judges. The settling run, with the oscillator, buffer and divider as stand-ins fitted at the corner, locked at tt (band 12, trim 19) with a worst 8-cycle mean of 2.00 ps over its 32 judged cycles, rms 7.33 ps, settled at 184 ns, `vctl` 0.403 V; at ss (band 22, trim 20) 1.49 ps, 5.91 ps, 220 ns, 0.383 V; at ff (band 5, trim 19) 2.36 ps, 8.51 ps, 164 ns, 0.447 V. Its judged window runs from 320 to 448 ns, and a run that has not settled by 320 ns is run once more with the window at 640 ns (none needed it). At ff the band moved from 6 to 5 when the control window became 3/7 to 5/7 of the supply, whose centre there is 0.42 V (`doc/failures/loop-window-volts.md`).

The transistor loop is judged on a pair of ten-cycle runs from the settling run's state and the same ratio sequence, one started about 30 ps ahead and one about 30 ps behind. Half their difference cancels the modulator's charge and any common frequency offset of the oscillator against its table. That half-difference must speed the oscillator up when the reference leads, and its own phase error must follow the model's half-difference, run from the same state and first-pair phases, within 6 ps (20% of the offset) at every cycle. A loop with an inverted or zero oscillator gain fails that verdict (`tests/test_loop_tran_pair.py`). In the CI run the pair started at +30.8/−29.2, +31.1/−28.9 and +30.0/−30.0 ps (tt, ss, ff), counted every divider period right, and its half-difference went from 30.0 ps to −2.02, −0.99 and −3.13 ps, against the model's −2.10, −1.08 and −2.81 ps, a largest difference of 0.57, 0.91 and 1.00 ps. The half-difference in output frequency rose by 3.46, 3.37 and 3.56 MHz on average. The start was moved onto the channel by −3.44 mV at ss and −0.46 mV at ff; at tt it was within 0.02% of the channel and stayed. The model, with the nominal pump, differs from the settling run by 13.3%, 11.3% and 17.4% of the step.

The 6 ps tolerance alone passes a loop whose gain is anywhere from 0.7 to 1.4 times the model's (`doc/failures/loop-pair-gain-blind.md`), so `loop_tran` also fits the ratio of the two. It runs the model's pair again from the same state with the band's slope scaled about the pair's start by factors from 0.5 to 1.6, and takes the factor whose half-difference matches the transistor pair's, least squares over the ten cycles with the model linear between factors (`gain_ratio`). The project row `loop_gain_ratio` holds it within 0.9 to 1.1; a fit at or past the ends of the factors, or a record that can't be judged, prints no ratio, and the row fails. Records made with gain factors 0.7 and 1.3 fail and 1.0 passes (`tests/test_loop_tran_pair.py`). In the CI run the ratio was 0.986, 0.966 and 1.043 (tt, ss, ff), with a fit residual of 0.21, 0.37 and 0.19 ps rms; a change of 0.1 in the factor moves the half-difference by about 1.3 ps rms over the ten cycles, against the pair's error of 0.21 ps against a 2 ps run at tt. At tt the settling runs at 1, 2 and 4 ps agree within 0.18 ps over a shortened run's window, and the 2 and 4 ps runs within 0.19 ps over the judged window (`doc/runs/loop_tran_step_check.txt`).

The pair and the oscillator table it is fitted to run at a 3 ps maximum step, 82 steps a cycle at the channel and the coarsest at which the `vco` bench's ff decks run, with a relative tolerance of 0.2%, and the divider powers up at 7 ns, once the oscillator has settled. The modulator's XSPICE devices make ngspice cut a deck's truncation tolerance from its default of 7 to 1; the pair's decks keep 7 (`xtrtol`), since those devices are digital, while the settling run keeps 1, at which its 2 and 4 ps runs agree. The settling run takes the pair's relative tolerance of 0.2% too: against the CI run of 0714abc at 0.1% its 8-cycle means over the judged window moved by at most 0.23 ps at tt, for 23% less CPU time (`doc/runs/loop_tran_settling_reltol.txt`); the 1, 2 and 4 ps step checks above were run at 0.1%. Against a run at 2 ps, 0.1%, a tolerance of 1 and a 10 ns lead-in at tt, the pair's half-difference, scaled to a 30 ps start, moved by at most 0.21 ps and its frequency by 0.21 MHz, with 62% fewer solver iterations in the pair's runs (`doc/runs/loop_tran_pair_step_check.txt`, schematic). ss and ff were not checked against a finer run.

Other figures of the block benches (schematic, same run):

| Figure | tt | ss | ff | Bench |
|---|---|---|---|---|
| Largest step between adjacent codes | 4.33% | 3.09% | 5.33% | `vco` |
| Narrowest fine range | 12.7% | 10.1% | 15.0% | `vco` |
| Fine-tuning gain near 4.1 GHz | 2.98 GHz/V | 2.67 GHz/V | 3.42 GHz/V | `vco` |
| Local gain against the window average (plan ±10%) | 0.87 to 1.12 | 0.71 to 1.15 | 0.78 to 1.14 | `vco` of efc4b48; now `make vco_gain` (tt: `doc/runs/vco_gain_tt.txt`) |
| Frequency change for a 3% lower `iref` | −1.43% | −1.30% | −1.47% | `vco` |
| Oscillator power | 4.66 mW | 4.32 mW | 5.15 mW | `vco` |
| Up/down mismatch over the window, worst of 10 seeds (plan 3%) | 1.57% | 1.44% | 1.88% | `pump` |
| Divider sampling lead before its output edge, at the bench's clock | 0.491 ns at 6.120 GHz | 0.570 ns at 5.280 GHz | 0.444 ns at 6.728 GHz | `mmd` |
| Ratio bits ahead of the sampling edge when changed at the SDC's latest, on ratio 9 | 139.8 ps | 294.3 ps | 53.2 ps | `mmd` |
| Band search's fastest clock (code, tap) | 6.120 GHz (24, 2) | 5.106 GHz (31, 3) | 6.728 GHz (16, 2) | `mmd` |
| Oscillator codes the model's table lists | 16 | 19 | 12 | `loop_model` |
| Closed-loop −3 dB bandwidth, widest channel | 12.2 MHz | 11.7 MHz | 12.4 MHz | `loop_model` |
| Model step answer against the small-signal loop | 8.2% | 7.4% | 8.8% | `loop_model` |

At 12.8, 13.5, 16 + 1/3, 17.75 and 19.2 the logic chose bands 6, 7, 12, 14 and 16 and trims 16 to 21 at tt in the model (code 16 rather than 17 at 19.2 now that the table lists only the codes the search reaches, which are read in a different order in their decks). The trim constant of 2500 centres the crossover near 7.4 MHz rather than 8 MHz, because the pump delivers 2.34 µA a code rather than 2.5 µA. A crossover printed by `loop_tran` is a design estimate from its oscillator table and the nominal pump current, and says so in its name.

The logic bench closes the loops around the model at the typical corner's parameters (`model/params_tt.txt`, made by `make loop_model_params`). It runs cold start to lock on every grid channel, a sweep across two band boundaries in 0.1% steps, a calibration that can't succeed (a band table with a gap around the channel), loss of lock by an oscillator moved 7% and recalibration, lock held for 2000 windows at 16 + 1/3 and 12.8, no lock with the oscillator pinned 1% and 0.3% off, 1000 channel writes at random phases against `fdiv` with a checker for torn words, every bad register input, a check that the 1/16 sequence does not repeat within 2^20 cycles, and 400 restarts at random phases against an `fdiv` that the bench clocks at 4.8 ns, where each hold must reach the modulator and the 64 ratios after each release must equal `model/mash.py`'s. The reset test runs the same RTL under Icarus and fails on any unknown output.

![Bands at tt](doc/plots/tuning_tt.png)

![Settling at tt](doc/plots/lock_tt.png)

The plots are made by `doc/plots/tuning.py` from the `vco_table.csv` of the `vco` bench at tt, and by `doc/plots/lock.py` from the settling run of `loop_tran` at tt in the clean-clone CI run of commit 4550fd7 (schematic, stand-in oscillator, buffer and divider).

## CI time

CPU seconds a corner in the clean-clone CI run of commit 49a9b26, on 2 cores (`taskset -c 0,1`, empty HOME), as each bench printed its `cpu_s`, and in brackets that of the 8-core run of commit efc4b48:

| Bench | tt | ss | ff | Sum |
|---|---|---|---|---|
| `loop_tran` | 935 (856) | 937 (874) | 1092 (947) | 2964 (2677) |
| `loop_model` | 1186 (1050) | 295 (248) | 227 (208) | 1709 (1506) |
| `vco` | 358 (447) | 384 (517) | 347 (389) | 1090 (1353) |
| `mmd` | 282 (230) | 264 (227) | 304 (242) | 850 (699) |
| `pump` | 113 (87) | 130 (85) | 157 (130) | 400 (302) |
| `logic` | 59 (46) | | | 59 (46) |
| `flow` (2 threads, one corner) | 1358 | | | 1358 |
| All benches and the flow | | | | 8428, 140.5 minutes |

The four planted faults in the same run, each the `cpu_s` of its rerun on the patched copy:

| Fault | Slip | Caught by | CPU s |
|---|---|---|---|
| `lpf_c2_units` | C2 written as 1.16f | `integrated_jitter` at 21.43 ps (one `loop_model` corner, tt) | 1162 |
| `flow_period_units` | `fdiv`'s period written as 1.34, which ASAP7 reads in ps | `logic_setup_slack` at −1115.1 ps, the bench stopped after global route | 428 |
| `band_search_half` | band search keeps the wrong half | `logic_bench` with 10 failures | 52 |
| `vco_band_bits` | the band bits wired in reverse | `tests/test_vco_band_order.py` says "band order falls" (codes 15 and 16 on transistors at tt) | 12 |
| All | | | 1654, 27.6 minutes |

The plan's budget is 150 CPU minutes for the benches and the flow, no bench corner over 45 minutes, 30 CPU minutes for the faults, and 100 minutes of wall time for a clean-clone `.ci/run` on 2 cores with its installs and tests. The run of 49a9b26 summed 140.5 minutes over the benches and the flow, its largest corner was the flow (22.6 minutes), its faults summed 27.6 minutes, and the whole `.ci/run` took 88.1 minutes of wall time (1:28:06 by `/usr/bin/time`, 195% of a core on average): 3.2 minutes to install, build and run the tests, 70.5 for the rows, 14.4 for the faults. Against the 8-core run of efc4b48, `loop_tran`, `mmd` and `pump` took 1.11 to 1.32 times their CPU with the same decks, so two busy cores run slower than eight lightly loaded ones; `vco` took 0.81 times, since it now reads each band at the window ends alone and leaves the local gain to `make vco_gain`. The locked limits list the transistor loop first and the routed logic second, so on 2 cores `loop_tran`'s three corners and the flow start first and the short benches fill in behind them. Run times vary two- to threefold between machines.

## Control logic and registers

The logic runs on `refclk` except the modulator, which runs on `fdiv`. After `enable` is written, the sequencer presets the loop, searches the band, trims the pump and closes the loop. The band search counts `fdiv` against the reference with the modulator running on the whole channel word, so the target count is exactly the number of reference cycles. A binary search on the count at mid-window finds the two codes that bracket the channel, both are counted at the window ends, and the code that holds the channel with two counts of margin nearer its centre is kept. When neither holds it, `cal_fail` is set and the sequencer holds. Every tap change is followed by a wait of 320 reference cycles (1.28 µs) for `vctl` to settle. The trim counts 2048 reference cycles at mid − 40 mV and mid + 40 mV and sets the code to round(constant / difference), clamped to 8 to 31, so that Icp × Kvco / N stays constant. The lock detector sums the `fdiv` count error over 64-cycle windows as a phase count, reports lock after 32 windows within ±2 and loss beyond ±4, and a loss restarts calibration.

The sequencer holds the modulator through a four-phase handshake. `mash3` returns its synchronized hold as `hold_ack`, which `pll_ctrl` brings back to `refclk` through two flip-flops, and the sequencer keeps `modulator_hold` asserted until that acknowledge is seen, and raises it again only after the acknowledge of the last release has fallen. The hold used to last one reference cycle, which the modulator missed on 60 of 400 restarts with `fdiv` at 4.8 ns (logic bench of commit 06cfff0, RTL, `doc/runs/logic_restarts_before.txt`), and in lock the `fdiv` cycle runs up to 5.0 ns at 12.8. With the handshake the restarts case takes all 400 holds and every sequence follows the model (logic bench of commit 68f5265, `doc/runs/logic_tt.txt`), and so do 100 restarts each at 1.34, 3.1, 7.2 and 12 ns (`doc/runs/logic_restarts_cycles.txt`).

The modulator `mash3` is a third-order MASH 1-1-1 pipelined so that each `fdiv` cycle holds one 24-bit adder: each accumulator adds the registered sum of the one before, and the first two carries are delayed by two and one cycles, so the noise transfer stays (1 − z⁻¹)³ and the ratio stays within `n_int` − 3 to + 4. Reset and hold load the accumulators as the same modulator with chained adders stands two edges after its reset, so the ratio sequence is exactly the chained one from every reset and hold release (`doc/failures/mash3-pipeline-start-phase.md`). `model/mash.py` follows the RTL cycle for cycle, and the logic bench holds the two against each other over 65,536 cycles on each grid fraction, with the mean ratio on the grid. The pipeline is there because band search drives the modulator at the oscillator's fastest counted frequency: at ff it counts 12.8 on code 16 at 6.73 GHz, so the shortest `fdiv` cycle is 9 periods, 1.34 ns. `flow/pll_ctrl.sdc` constrains `fdiv` at 1.34 ns at both of the flow's corners, with 500 ps of output delay on the ratio bits: the divider's sampling lead of 445 ps at ff and 55 ps for its swallow flip-flop's setup. The `mmd` bench's late run reads both numbers from the SDC and changes the bits at the latest time they allow; with 450 ps it miscounted at ff (`doc/failures/mmd-late-run-sdc-setup.md`). The `flow` bench (`bench/flow.py`) runs the stock ASAP7 OpenROAD flow on `pll_ctrl` with that SDC and a 5% derate, on as many cores as the bench is given, then OpenSTA on the routed netlist at the slow and fast corners and, for power, at the typical corner with both clocks at 4 ns (250 MHz) and the activity of a VCD that the logic bench dumps over 4 µs after lock at 16 + 1/3. It prints each figure as a `name = number` line and exits 0 whenever the flow and OpenSTA ran and their reports parsed, so a timing miss is a failing row, not a crash; a missing or unreadable report exits 1. When the setup slack after the global route's repair is worse than a tenth of the `fdiv` cycle below zero, it stops there and prints that slack with its stage, since detailed routing, 70% of the flow's CPU, repairs nothing. In `make flow_run` of commit 40ee06f (`doc/runs/flow_bench.txt`, routed netlist timed by OpenSTA, 2 cores) the routed logic left +135.0 ps of setup slack at the slow corner (+87.9 ps after the global route) and +537.1 ps at the fast corner, +48.3 ps and +20.9 ps of hold slack, no route violations, 0.513 mW at the typical corner, 5,466 cells and 1,279.8 µm² of core, in 1,199 CPU s; the VCD set 692 of its 696 flip-flops. The flow's `make lvs` fails as installed and is left out, so the routed logic has no LVS. `make routed_plot` draws the routed GDS of the last `make flow_run` with KLayout (`doc/plots/routed_logic.py`). The flow configuration leaves the platform's adder map empty, because the kit's full-adder cells chained into a ripple that missed the cycle (`doc/failures/flow-mash3-first-stage-ripple.md`).

![Routed logic](doc/plots/routed_logic.png)

The routed logic of `make flow_run` at commit 40ee06f, 38 × 38 µm, drawn from its GDS by `doc/plots/routed_logic.py` (the routed layout, metals M1 to M6 over the cells).

The register bus is synchronous to `refclk`. Reads are registered, so `rdata` shows the address of the previous cycle.

| Address | Field | Bits | Access | Reset | Meaning |
|---|---|---|---|---|---|
| 0 control | `enable` | 0 | RW | 0 | 1 calibrates and locks, 0 holds the loop open. A write with `enable` set restarts calibration |
| 0 | `band_force` | 1 | RW | 0 | Skip the band search and use `band_value` |
| 0 | `trim_force` | 2 | RW | 0 | Skip the trim and use `trim_value` (below 8 is applied as 8) |
| 0 | `band_value` | 12:8 | RW | 16 | Forced band code |
| 0 | `trim_value` | 20:16 | RW | 19 | Forced trim code |
| 1 channel | `n_frac` | 23:0 | RW | 0 | Fraction of N in units of 2^-24 |
| 1 | `n_int` | 28:24 | RW | 16 | Integer part of N. A word outside 12.8 to 19.2, or with bits 31:29 set, sets `chan_err` and is not applied. A good word clears `chan_err` and, when enabled, restarts calibration with the modulator held |
| 2 status | `locked`, `cal_fail`, `chan_err` | 0, 1, 2 | RO | 0 | Lock, calibration failure, rejected channel |
| 2 | `state` | 6:4 | RO | 0 | 0 idle, 1 preset, 2 band search, 3 trim, 4 close, 5 lock wait, 6 locked, 7 fail |
| 2 | `band`, `trim` | 12:8, 20:16 | RO | 16, 19 | Codes driven to the oscillator and the pump |
| 3 | `trim_constant` | 15:0 | RW | 2500 | Trim = round(constant / count difference). A write while enabled restarts calibration |
| 4 measure | `difference`, `phase` | 15:0, 23:16 | RO | 0 | Last trim count difference, and the lock detector's signed phase count |
| 5 to 15 | | | | 0 | Read zero, writes ignored |

## Loop model

`model/pll_analog.sv` is the analog side in real numbers, event-driven at the reference and divider edges. The oscillator is f(band, vctl) interpolated in the table that `loop_model` measures at its corner, the PFD and pump deliver the measured charge against phase offset of the worst mismatch seed scaled by the trim code, `vset` pulls `vctl` onto the selected tap with the measured time constant, and the filter is updated exactly between events. The divider is cycle-accurate with the real `mash3`, and the next divider edge comes from integrating the oscillator frequency over the filter's trajectory. `model/loop_top.sv` puts it around `pll_ctrl`, or around static codes for the comparison with the transistor loop. Crossover and margin come from `model/loop_response.py` (python-control) at the codes that the logic chose and the local oscillator gain at the locked `vctl`, and the bench checks them against the model's own answer to a phase step.

`step_error_pct` compares the settling run of `loop_tran` with the model (`run_static`) started from the same band, trim, preset `vctl` and 200 ps phase step. Each trajectory is the phase error at each reference edge less the modulator's own quantization phase, paired cycle by cycle from the step. The figure is the largest difference between the two over the settling, as a percentage of the step. A missing, non-finite or misaligned record fails the bench. The settling run's transistors have no mismatch draw, so the model it is held against takes the nominal pump, whose curve and current the same decks measure without a draw; the model's own rows keep the worst seed's pump. `loop_tran` writes the model's parameter file itself, with the bands it measured, the nominal pump, the `vset` taps and the filter, and the model stops with an error if a run selects a band that the file does not list.

`loop_model` measures the oscillator only at the codes that band search reaches on the five grid channels, each followed at its target and 1% either side so that a near tie in the model's counts cannot reach an unmeasured code, together with the code below each kept code. That was 19 codes at ss in a bench run (`build/lead/lm_ss`, schematic, 402 CPU s against 636 s for all 32 codes in a run on the same machine). These codes are read at 3 ps, 50 steps a cycle at the fastest code that band search counts (6.73 GHz at ff), the step at which `loop_tran` reads the table that its model comparison takes; the `vco` bench's step check has 3 ps reading up to 0.23% high against 1 ps, and 2 ps up to 0.07%. `make loop_model_params` measures all 32 codes at 2 ps (`--full-table`), because the logic bench sweeps across band boundaries. The model checks the band from the divider's first edge on, since the logic drives band 0 until its reset takes effect (`doc/failures/loop-model-unlisted-band-at-reset.md`).


## Noise and jitter

ngspice has no periodic noise analysis and its devices are silent in a transient, so random jitter here is an estimate from simulated sensitivities and device noise. The jitter of a noiseless run is never reported as random jitter.

The oscillator's impulse sensitivity is measured with charge kicks. One transient a node runs the oscillator as the loop builds it (fed from `bias`, loaded by `cml2cmos`, the divider's first cell and a clock buffer, `vctl` held at the lock point) and puts 30 kicks into it, each landing a thirtieth of a period later in the cycle than the one before and 2.25 ns after its predecessor has settled. A least-squares fit through the zero crossings of `outp - outn` gives each kick's phase move, and the move over the kick's charge is the sensitivity in rad/C at that phase. The p side's nodes are kicked (`outp`, `xp` and the AC-coupled gates `gp` and `qp`), and the n side takes the same sensitivity half a period later. Every kick moves the phase by under 1% of a period, and a second run at `gp` with half the charge, ten kicks at every third phase of the cycle, must agree within 5% in rms with the full charge's sensitivity at the phases where its kicks land, or the bench fails. The runs take 200 steps a cycle at the frequency asked for (1.57 ps at 3.18 GHz). Against 375 a cycle, the oscillator's share of the jitter at 12.8 read 1.7% low (3.686 against 3.751 ps) for 35% less CPU in the kick runs, and the rms of the moves within 0.1% at `outp` and `gp`, 1.1% low at `qp` and 2.9% low at `xp` (`doc/runs/noise_kick_step_check.txt`, schematic, tt). No run without charge is taken off the kicked runs, since at 200 steps a cycle it changed their moves by under 0.9% in rms.

The device noise comes from `.noise` at 30 instants of the cycle. At each instant the tank nodes (`outp`, `outn`, `xp`, `xn`, `gp`, `gn`, `qp`, `qn`) are held at their voltages from the transient while the bias nodes find their own operating point, and each held node's noise current is weighted by its sensitivity into one output, the phase rate. ngspice then gives each device's contribution to it. White noise is read at the oscillation frequency and flicker from its rise between 10 kHz and 1 MHz. The sign of each transistor's gain into the phase comes from AC runs, one a node with a unit current into each node that a drain or source touches (26 runs for 59 transistors), since a current from drain to source answers as its source node less its drain node; flicker then only counts through its mean over the cycle. The free-running phase noise is then S(f) = (W + F/f)/(2πf)², with W and F summed over the devices.

The pump's noise is its output current density with both switches on, at the trim and `vctl` of the lock point, times the share of the reference cycle in which it drives the filter: the PFD's reset pulse (measured at zero offset) plus half the modulator's mean phase swing. R1's noise is 4kTR at the corner. The reference is assumed to have a flat −150 dBc/Hz floor, since it is not part of this IP. `model/noise_budget.py` takes each source through the closed loop at the trimmed point, adds the modulator's quantization phase from the RTL-exact sequence with the measured pump curve, and integrates from 10 kHz to 125 MHz. The divider and the output buffer add edge jitter of their own, described next.

The output buffer's clk edge and the divider's fdiv edge are measured the same way in `bench/edge_noise.py`, with the buffer driven by one period of the oscillator's own waveform at the 12.8 lock point and loaded by the divider (at 8), the clock load, the PFD and the modulator's clock buffer. Kicks at each node across the edge's transition window give its delay per charge, and `.noise` with every node of the block held at its voltage gives the edge's white variance as the integral of half the weighted density over the window. Both enter `noise_budget` as timing noise: the divider's like the reference's, and the buffer's, whose clock is the IP's output, directly at every carrier edge less the one edge in N that the loop corrects, so |1/(1+G)|² + (N − 1)|G/(1+G)|² of its white density and |1/(1+G)|² of its slow part. The divider's kicks take 200 steps an oscillator period and the buffer's 800. At 200 the buffer's sensitivity jumped from point to point and its half-charge check failed at 6.5%; at 800 it agrees within 0.14%, and the buffer's sigma reads 107.5 fs against 106.8 fs at 1600, the divider's 178.7 fs against 183.3 fs at 400 (`doc/runs/edge_noise_step_check.txt`, schematic, tt). In the `make noise` run of 2d6c10a (`doc/runs/noise_tt.txt`) the divider gives 179 fs an edge and the buffer 108 fs, which come to 0.068 ps and 0.051 ps of jitter at 12.8, an estimate; together they add 0.0004 ps to that run's 9.13 ps. The measurement costs about 2200 CPU seconds, so it runs in `make noise` only, and `loop_model`'s jitter, which `integrated_jitter` judges, leaves both terms out; the pending list says so.

`loop_model` at tt measures the oscillator at the lock point of 12.8, where the modulator term is largest, and takes the other grid channels' oscillator noise from that measurement scaled as the square of their carrier, a design estimate. When a channel without a measured oscillator comes out worst, the oscillator is measured there too and every channel is computed again, so the judged figure always rests on a measured oscillator, and the bench prints that channel as `jitter_measured_channel`. The scaling is pessimistic at the upper channels: measured at 19.2 in the earlier CI run, the oscillator's share was 3.38 ps, and scaled from 12.8 it is 3.81 ps.

The `noise` bench measures the oscillator where 12.8 locks, with the trim for an 8 MHz crossover and a straight pump curve. Sign-off does not run it, because `integrated_jitter` judges the same kind of estimate at every grid channel. `make noise` runs it at tt from a copy of the configuration with the bench and its row from `bench/noise.toml`, records it in `doc/runs/noise_tt.txt` and draws the plot below.

The figures below are estimates from the clean-clone CI run of commit efc4b48 at tt (schematic), with the oscillator measured at 12.8 and scaled to the other channels. `loop_model` takes the logic's own trim and the worst mismatch seed's pump curve at each grid channel:

| N | Band, trim | Jitter | Oscillator | Modulator | Pump | R1 | Reference |
|---|---|---|---|---|---|---|---|
| 12.8 | 6, 16 | 8.39 ps | 3.77 (measured) | 7.46 | 0.36 | 0.64 | 0.12 |
| 13.5 | 7, 17 | 8.14 ps | 3.74 (scaled) | 7.19 | 0.35 | 0.61 | 0.12 |
| 16 + 1/3 | 12, 19 | 7.16 ps | 3.72 (scaled) | 6.09 | 0.31 | 0.55 | 0.12 |
| 17.75 | 14, 20 | 6.67 ps | 3.74 (scaled) | 5.48 | 0.30 | 0.52 | 0.12 |
| 19.2 | 16, 21 | 6.21 ps | 3.75 (scaled) | 4.91 | 0.28 | 0.49 | 0.12 |

The shares are in ps rms and add in power. The oscillator reads L(1 MHz) = −79.5 dBc/Hz and L(10 MHz) = −100.2 dBc/Hz at 3.18 GHz, and its two kick sizes agreed within 0.8% in rms. With the oscillator's flicker at ten times its default, the worst channel's jitter is 8.60 ps (oscillator 4.22 ps) against 8.39 ps. The kit's model cards leave their noise section empty, so every device's channel and flicker noise takes BSIM-CMG's default parameters, and the sources below are what that default model gives, not fitted figures. With those defaults the oscillator's white noise comes mostly from the cross-coupled pair's gate resistors, the pair and the followers, and its flicker mostly from the reference diode `Nref`, whose noise reaches the pair's gates. Because the flicker coefficients are not the kit's, `loop_model` at tt also prints the jitter with the oscillator's flicker at ten times its default (`jitter_ps_flicker10`), as a sensitivity. The `noise` bench (`make noise` of commit 2d6c10a, 2026-12-24, `doc/runs/noise_tt.txt`, schematic), with the design trim (17) and a straight pump curve at 12.8, gives 9.13 ps (oscillator 3.63, modulator 8.35, R1 0.59, pump 0.34, reference 0.12, divider 0.068, buffer 0.051), a figure of merit of −143.4 dB at 4.14 mW, kick moves up to 0.41% of a period and the two kick sizes within 0.23% in rms, at 200 steps a cycle. Its first run on 2026-12-24 stopped at one of the oscillator's frozen instants, whose operating point went to NaN on a transistor's thermal node; those decks now take 1 Tohm shunts (failure note on the noise instant's thermal node). The pump drives the filter for 3.7% of the cycle (a 62 ps reset pulse and half the modulator's swing).

![Phase noise at tt](doc/plots/phase_noise_tt.png)

The plot is made by `doc/plots/phase_noise.py` from the `noise` bench's record `phase_noise.txt` in the `make noise` run of commit 2d6c10a, 2026-12-24 (schematic, estimate), at 12.8 with the design trim and a straight pump curve.

## Crossings and temperature

Each block's shortest bench and `loop_tran` ran once at four crossings of the corners (`make -j4 crossings`, schematic, records in `doc/runs/cross_*.txt`, 2026-12-24): slow transistors at −40 °C, fast transistors at 125 °C and 0.665 V, and the passives at −15% with slow transistors and at +15% with fast ones. The vco, mmd and `loop_tran` runs are of commit cb5eb0b and the `loop_model` and pump runs of fb1d22e, which adds the pump's retried curve deck.

| Bench | ss, −40 °C | ff, 125 °C, 0.665 V | ss, passives 0.85 | ff, passives 1.15 |
|---|---|---|---|---|
| `vco` | met (low end 2.247 GHz, high end 6.380, overlap 0.718) | low end missed, 3.486 GHz | low end missed, 3.792 GHz, codes 0 and 1 fold over (overlap −1.29) | met (1.910, 7.217, 0.603) |
| `loop_model` | met (margin 55.9°, crossover 6.90 to 7.23 MHz, spur −44.9 dBc) | 12.8 does not calibrate, the rest met (55.1°, 7.90 to 8.52 MHz, −42.3 dBc) | stops, band 0's buffer output runs 1% off the oscillator at the lowest tap | met (55.9°, 6.94 to 7.21 MHz, −45.1 dBc, curve deck retried) |
| `mmd` | 0 ratio errors at 5.42 GHz | 0 at 5.96 GHz | 0 at 5.28 GHz | 0 at 6.12 GHz |
| `pump` | met (earlier record) | met (earlier record) | met (spur −72.4 dBc, static phase 17.2 ps) | met (static phase 16.6 ps) |
| `loop_tran` | locked (worst 8-cycle mean 4.25 ps, gain ratio 1.067, agreement 10.8%) | not locked, a steady −4.40 ps offset puts 8-cycle means to −5.77 ps against 5 | locked (2.99 ps, 0.928, 19.45%) | locked (−2.37 ps, 0.991, 9.95%) |

The two oscillator misses come from its lowest codes, which rise with heat and a low supply at ff and with small passives at ss until the bottom of the served range is lost, and at ss with small passives the lowest code no longer runs cleanly, so `loop_model` stops on its table there. `loop_tran` at ff_hot settles by 190 ns to a static offset of −4.40 ps (the judged window's mean), which leaves the modulator's residue no room under the lock verdict's 5 ps. At ff with the passives at +15% the worst seed's pump curve deck stops with a timestep too small on its first path and runs through on the second (trapezoidal integration damped with `xmu` 0.49). That path moved the curve by 0.21 ps at tt, 0.12 ps at ss and 0.84 ps at ff against the first (`doc/runs/pump_curve_retry.txt`), where the pump's step check against a 1 ps run found 0.6 ps at tt, so the crossing's loop figures carry a spread of that size. The oscillator misses and `loop_tran` at ff_hot stay on the pending list, with notes in `doc/failures/`. `loop_model` exits 1 at every crossing because the jitter rows are judged at tt alone, and the pump at the ff crossing prints no reference spur because that row is bound at ss.

At a fixed band code the oscillator moves by +8.0% and −7.1% at most from 25 °C to −40 °C and to 125 °C over the codes that serve 3.2 to 4.8 GHz, and by +5.7% and −4.6% at code 12 (`make drift`, tt, schematic, `doc/runs/vco_drift.txt`). A loop calibrated at 25 °C holds every grid channel to at least 38 °C colder (19.2) and 76.5 °C hotter (17.75). A larger step loses lock, and the logic then calibrates again.


## Doubled wire loads

No analog block is drawn on ASAP7, so the layout step of this IP doubles the estimated wire load of every internal net from 0.15 fF to 0.30 fF and measures every row again. The 0.15 fF figures come from the clean-clone CI run of commit f3b6826, the 0.30 fF figures from the wire-load runs of 2026-12-24 (`make -j3 wireload`, schematic), one record a bench: `doc/runs/wireload_vco.txt`, `wireload_mmd.txt` and `wireload_loop_tran.txt` of commit 2261fb1, `wireload_pump.txt` of fb1d22e and `wireload_loop_model.txt` of f3c4d00. Between f3b6826 and those commits the benches changed only in the pump's retried curve deck, which none of these runs needed (`pump_curve_retried` 0), in the line of `loop_model` that says so, and in the noise bench's edge terms, which `loop_model` does not take. The margin change is the change in the distance to the limit, negative where the row comes closer to it. The table is made by `doc/tables/wireload.py` from the CI run's `values.csv` and the five records, whose command logs give each row's figure at the corners that the row binds.

| Row | Limit | Corner | 0.15 fF | 0.30 fF | Margin change |
|---|---|---|---|---|---|
| band_low_end | ≤ 3.2 GHz | tt | 2.506 | 2.502 | +0.00361 |
| band_low_end | ≤ 3.2 GHz | ss | 2.416 | 2.411 | +0.00523 |
| band_low_end | ≤ 3.2 GHz | ff | 2.987 | 2.984 | +0.00354 |
| band_high_end | ≥ 4.8 GHz | tt | 7.05 | 7.036 | -0.01418 |
| band_high_end | ≥ 4.8 GHz | ss | 5.013 | 5.001 | -0.01178 |
| band_high_end | ≥ 4.8 GHz | ff | 9.65 | 9.629 | -0.02033 |
| band_overlap | ≥ 0.334  | tt | 0.7388 | 0.7359 | -0.002827 |
| band_overlap | ≥ 0.334  | ss | 0.7926 | 0.7921 | -0.00053 |
| band_overlap | ≥ 0.334  | ff | 0.6877 | 0.6912 | +0.00352 |
| divider_ratio | ≤ 0  | tt | 0 | 0 | +0 |
| divider_ratio | ≤ 0  | ss | 0 | 0 | +0 |
| divider_ratio | ≤ 0  | ff | 0 | 0 | +0 |
| reference_spur | ≤ -33 dBc | ss | -77.58 | -72.86 | -4.716 |
| reference_spur_stretch | ≤ -38 dBc | ss | -77.58 | -72.86 | -4.716 |
| static_phase_error | ≤ 50 ps | tt | 16.89 | 21.62 | -4.732 |
| static_phase_error | ≤ 50 ps | ss | 17.23 | 23.13 | -5.9 |
| static_phase_error | ≤ 50 ps | ff | 16.48 | 21.42 | -4.933 |
| fractional_spur | ≤ -35 dBc | tt | -43.81 | -43.8 | -0.0028 |
| fractional_spur | ≤ -35 dBc | ss | -45.11 | -45.13 | +0.0165 |
| fractional_spur | ≤ -35 dBc | ff | -42.35 | -42.34 | -0.0073 |
| integrated_jitter | ≤ 20 ps | tt | 8.388 | 8.395 | -0.00676 |
| integrated_jitter_stretch | ≤ 14 ps | tt | 8.388 | 8.395 | -0.00676 |
| phase_margin | ≥ 50 deg | tt | 56.38 | 56.37 | -0.0156 |
| phase_margin | ≥ 50 deg | ss | 55.98 | 56 | +0.0196 |
| phase_margin | ≥ 50 deg | ff | 54.78 | 54.9 | +0.1196 |
| bandwidth_low | ≥ 6 MHz | tt | 7.342 | 7.281 | -0.06145 |
| bandwidth_low | ≥ 6 MHz | ss | 6.785 | 6.894 | +0.1093 |
| bandwidth_low | ≥ 6 MHz | ff | 7.606 | 7.707 | +0.101 |
| bandwidth_high | ≤ 10 MHz | tt | 7.601 | 7.498 | +0.1032 |
| bandwidth_high | ≤ 10 MHz | ss | 7.149 | 7.12 | +0.02877 |
| bandwidth_high | ≤ 10 MHz | ff | 7.862 | 7.92 | -0.05859 |
| calibration | ≤ 0  | tt | 0 | 0 | +0 |
| calibration | ≤ 0  | ss | 0 | 0 | +0 |
| calibration | ≤ 0  | ff | 0 | 0 | +0 |
| lock_time |  us | tt | 55.75 | 55.75 |  |
| lock_time |  us | ss | 55.75 | 55.76 |  |
| lock_time |  us | ff | 55.75 | 55.75 |  |
| lock_typical | ≥ 1  | tt | 1 | 1 | +0 |
| lock_corners | ≥ 1  | tt | 1 | 1 | +0 |
| lock_corners | ≥ 1  | ss | 1 | 1 | +0 |
| lock_corners | ≥ 1  | ff | 1 | 1 | +0 |
| model_agreement | ≤ 20 % | tt | 13.34 | 13.42 | -0.08 |
| model_agreement | ≤ 20 % | ss | 11.31 | 11.64 | -0.33 |
| model_agreement | ≤ 20 % | ff | 17.36 | 17.61 | -0.25 |
| ip_power | ≤ 16 mW | tt | 5.492 | 5.51 | -0.0182 |
| logic_bench | ≤ 0  | tt | 0 | not run |  |
| logic_calibration_failure | ≥ 1  | tt | 1 | not run |  |
| logic_reset | ≤ 0  | tt | 0 | not run |  |
| loop_gain_ratio | ≥ 0.9 and ≤ 1.1  | tt | 0.9864 | 0.9892 | +0.002855 |
| loop_gain_ratio | ≥ 0.9 and ≤ 1.1  | ss | 0.9659 | 0.9552 | -0.01067 |
| loop_gain_ratio | ≥ 0.9 and ≤ 1.1  | ff | 1.043 | 1.01 | +0.03282 |

Every row is met at 0.30 fF at every corner. The largest changes are in the pump: the static phase error grows by 4.7 to 5.9 ps at every corner (to 23.1 ps at ss, of 50), and the reference spur rises from −77.6 to −72.9 dBc at ss (limit −33). The oscillator's bands move by under 0.3%, the loop's margin by under 0.2° and its crossover by under 0.11 MHz, the jitter at 12.8 from 8.39 to 8.40 ps, and `model_agreement` by under 0.4 points (to 17.61% at ff, of 20). The logic rows have no 0.30 fF figure, because the logic bench runs the RTL, which holds no wire. The earlier wire-load run of commit 4501295 (`doc/runs/wireload.txt`) stopped in the divider bench's warm-up run at ff with a timestep too small; the divider decks have since taken a charge tolerance of 0.1 fC (the failure note on the divider bench's timestep at ff), and at ff with 0.30 fF it now counts every one of 28 periods right at 6.722 GHz (`doc/runs/mmd_ff_cwire.txt` and `wireload_mmd.txt`, schematic).


## Blocks

| Block | File | Ports | Function |
|---|---|---|---|
| `vco` | `spice/vco.sp` | `vctl b0 b1 b2 b3 b4 outp outn iref vdd vss` | Active-inductor oscillator. Source followers with a gate capacitor and PMOS triode legs on their gates make the inductor. An AC-coupled cross-coupled pair and a second pair fed by the fine current restore Q, and crossed common-gate devices complete the gyrator. The band code b4..b0 switches five binary-weighted triode legs beside an always-on base leg. |
| `cml2cmos` | `spice/cml2cmos.sp` | `inp inn out vdd vss` | AC-coupled self-biased inverters with a weak keeper, to rail-to-rail. |
| `div23` | `spice/div23.sp` | `fin fout modin modout p vdd vss` | TSPC 2/3 cell. |
| `mmd` | `spice/mmd.sp` | `fin fout n0 n1 n2 n3 n4 vdd vss` | Four `div23` cells and the extension, ratios 8 to 31. The fourth cell is stopped in its start state while `n4` is low. |
| `pfd` | `spice/pfd.sp` | `ref fb hold up upb dn dnb vdd vss` | Tri-state PFD with about 40 ps in the reset path. `hold` keeps both flip-flops reset. |
| `cp` | `spice/cp.sp` | `up upb dn dnb out iref t0 t1 t2 t3 t4 vdd vss` | Current-steering pump with a dump-node buffer and a replica amplifier. Icp = 2.5 µA × code, code 8 to 31. |
| `vset` | `spice/vset.sp` | `vctl hold s0 s1 iref vdd vss` | Transmission gate onto `vctl` from four taps (window ends, mid ± 40 mV). |
| `lpf` | `spice/lpf.sp` | `vctl vss` | R1 in series with C1, and C2, scaled by `rfac` and `cfac`. |
| `bias` | `spice/bias.sp` | `iref ivco icp ivset vdd vss` | Copies the SoC's 10 µA `iref` to the oscillator, the pump and `vset`. |
| `pll_core` | `spice/pll_core.sp` | `refclk clkout fdiv n0..n4 b0..b4 t0..t4 hold s0 s1 iref vdd vss` | The loop's top. |
| `mash3` | `rtl/mash3.sv` | `clk rst_n hold channel_request n_int[4:0] n_frac[23:0] channel_ack hold_ack ratio[4:0]` | MASH 1-1-1 with 24-bit accumulators, clocked by `fdiv`. The channel word is copied into a shadow register on one `fdiv` edge after a toggle handshake. The first accumulator starts with its LSB set and, on a fractional channel, takes one pseudo-random LSB a cycle from a 23-bit LFSR. |
| `pll_ctrl` | `rtl/pll_ctrl.sv` | `refclk rst_n fdiv addr[3:0] wdata[31:0] we rdata[31:0] band[4:0] trim[4:0] hold tap[1:0] ratio[4:0] locked cal_fail` | Top of the logic: `pll_regs`, `pll_seq`, `band_search`, `cp_trim`, `lock_detect` and `mash3`. |
| `pll_analog` | `model/pll_analog.sv` | `refclk band[4:0] trim[4:0] hold tap[1:0] ratio[4:0] fdiv` | Real-number model of the analog side, parameters from `+params=FILE`. |

### Changes against the plan

- The loop filter is R1 = 5.8 kΩ, C1 = 11.6 pF and C2 = 1.16 pF in place of 14 kΩ, 4.8 pF and 0.48 pF. The oscillator's fine-tuning gain came out near 3.3 GHz/V, twice the plan's 1.6 GHz/V, which put the pump trim at its lowest code. The new values keep the zero and the C1/C2 ratio and move the trim to mid-range (code 19 at tt).
- `pfd` has a `hold` input. While `vset` drives `vctl` during band search and trim, the pump must be off, or the loop cancels the tap through its own phase error and the trim reads no gain.
- `vco` has an `iref` port, and a `bias` block copies the one `iref` input to the three blocks that need it.
- The `vset` window ends and midpoint are 3/7 and 5/7 of `vdd`, so they do not move with resistor spread. Only the ±40 mV offsets are `iref` times a resistor. The window therefore follows the supply by ±5% (0.285 to 0.475 V at 0.665 V).
- `mash3` has a `hold` input that restarts its sequence, and a pseudo-random LSB a cycle on fractional channels. With the reset LSB alone, short-period fractions such as 1/4 stayed nearly periodic and the model found lines up to −28.1 dBc through the loop (`doc/failures/model-modulator-tones.md`). The dither moves the mean ratio by 2^-25, 7.5 Hz at the output.
- The oscillator runs at about ten times the first loop's power (4.6 mW at tt), by impedance scaling, so that its noise share can come near the budget's 3 ps. `bias` sends it 400 µA, and its reference and bias devices are sized for matching.
- The pump's sinks and source are degenerated and ten to thirty times wider, which brings up and down within 1.9% on the worst of ten mismatch seeds.

## Using it

The project needs ngspice 45 with the XSPICE `d_cosim` model and its `vlnggen` script, Verilator, Icarus Verilog, Python 3 with the packages in `requirements.txt`, the ASAP7 PDK under `$PDK_ROOT`, Yosys with `read_slang`, OpenROAD with the OpenROAD flow scripts under `$FLOW_HOME` (default `/opt/orfs/flow`), OpenSTA (`sta`), KLayout's Python module under `$PYTHON_EXE` for the routed plot, and the `signoff` command, which is the project's sign-off. Only a `signoff run` that ends in SIGNOFF PASS is signed off. SIGNOFF OPEN means that every miss is on the pending list.

The main job, the closed loop at the typical corner in the specification's two runs, followed by the model from the same start:

    make loop_tran

The tests, which install the Python packages first, as `make loop_tran` does:

    make test

`make all` builds the modulator's `d_cosim` library and the loop model's Verilator binary (`make model`), which the `loop_model` and `loop_tran` benches take and refuse when it is missing or older than a source; `make loop_model` and `make loop_tran` build them first. `make vco`, `make mmd`, `make pump`, `make loop_model` and `make loop_tran` run one bench at `CORNER=tt` (or `ss`, `ff`), `make logic` runs the logic bench, `make flow_run` runs the `flow` bench on the logic and records it in `doc/runs/flow_bench.txt`, and `make routed_plot` draws `doc/plots/routed_logic.png` from that run's GDS. `make signoff` runs the whole sign-off, as CI does in `.ci/run`. The longer runs are make targets whose records, failures too, go to `doc/runs/`: `make loop_tran_full` (the whole loop on transistors from the phase step, over an hour a corner), `make pump_seeds` (30 mismatch seeds), `make -j4 crossings` (each block's shortest bench and `loop_tran` at the four crossings), `make drift` (the oscillator at tt from −40 °C to 125 °C), `make vco_gain` (the oscillator bench with every code at the four vset taps, for the local gain against its average, which the sign-off bench leaves out because it reads each band at the window ends alone), `make -j3 wireload` (every bench with 0.30 fF a net, one record a bench), `make noise` (the noise bench at tt outside sign-off, with the phase-noise plot) and `make loop_model_params` (the typical parameter file `model/params_tt.txt` that the logic bench reads).

## Repository

| Folder | Contents |
|---|---|
| `spice/` | One subcircuit a block |
| `bench/` | Bench scripts and their measurement code, and behavioural stand-ins in `bench/behav/` |
| `rtl/` | The control logic, the modulator and its co-simulation build |
| `model/` | The real-number loop model, the small-signal loop, the noise budget, the typical parameter file and the bit-exact Python model of the modulator |
| `signoff/` | Sign-off configuration, the locked limits and the pending list |
| `doc/` | Design review table, notes on each design failure met, recorded runs in `doc/runs/`, and the plots and tables with their generators |
| `tests/` | Unit tests, with inputs written here in `tests/cases/` |
