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

<!-- results: made by doc/tables/datasheet.py from the run that it names; make datasheet writes it again -->
Every figure below comes from the clean-clone CI run of commit 118f4f0 on 2 cores, whose sign-off ended in SIGNOFF PASS. Integrated jitter is an estimate from simulated sensitivities and device noise.

| Row | Limit | tt | ss | ff | Source |
|---|---|---|---|---|---|
| Lowest band's low end, worst of 10 seeds (`band_low_end`) | ≤ 3.2 GHz | 2.136 | 2.125 | 2.802 | schematic |
| Highest band's high end, worst of 10 seeds (`band_high_end`) | ≥ 4.8 GHz | 6.588 | 5.213 | 9.859 | schematic |
| Least overlap of adjacent bands, worst of 10 seeds (`band_overlap`) | ≥ 0.334 | 0.7257 | 0.7794 | 0.664 | schematic |
| Divider ratio errors, ratios 9 to 23 at band search's fastest clock (`divider_ratio`) | ≤ 0 | 0 | 0 | 0 | schematic |
| Static phase error before trim, worst of 10 seeds (`static_phase_error`) | ≤ 50 ps | 10.2 | 12.7 | 10.2 | schematic |
| Reference spur, integer channel (`reference_spur`) | ≤ −33 dBc |  | −80.5 |  | schematic |
| Reference spur, stretch (`reference_spur_stretch`) | ≤ −38 dBc, stretch |  | −80.5 |  | schematic |
| Worst fractional spur over the fraction grid, N = 16 + 1/1024, 1/64, 1/32, 1/16, 1/8, 1/4 and 1/2 (`fractional_spur`) | ≤ −35 dBc | −43.7 | −45.4 | −42.3 | model |
| Least phase margin after trim over the channel grid (`phase_margin`) | ≥ 50° | 56.4 | 55.4 | 55.4 | model |
| Lowest crossover after trim over the channel grid (`bandwidth_low`) | ≥ 6 MHz | 7.83 | 7.79 | 8.20 | model |
| Highest crossover after trim over the channel grid (`bandwidth_high`) | ≤ 10 MHz | 8.10 | 7.88 | 8.53 | model |
| Grid channels where calibration fails (`calibration`) | ≤ 0 | 0 | 0 | 0 | model with the logic |
| Longest time from enable to lock (`lock_time`) | reported | 55.8 | 55.7 | 55.8 | model with the logic |
| Closed loop locks on 16 + 1/3, typical corner (`lock_typical`) | ≥ 1 | 1 |  |  | schematic |
| Closed loop locks on 16 + 1/3 (`lock_corners`) | ≥ 1 | 1 | 1 | 1 | schematic |
| Model against the transistor loop after a phase step (`model_agreement`) | ≤ 20 % | 14.0 | 12.3 | 16.6 | model against schematic |
| Transistor loop's gain against the model's (project row) (`loop_gain_ratio`) | 0.9 to 1.1 | 0.9913 | 0.9711 | 0.9455 | model against schematic |
| Largest copy error of the bias outputs, worst of 10 seeds (project row) (`bias_copy_error`) | ≤ 5 % | 3.3 | 2.2 | 3.5 | schematic |
| Nominal loop's static offset in the settling run (project row) (`static_offset`) | −3 to 3 ps | 0.6 | −0.1 | −0.8 | schematic with stand-ins |
| Integrated jitter, 10 kHz to 125 MHz, worst grid channel (`integrated_jitter`) | ≤ 20 ps | 8.87 |  |  | model, estimate |
| Integrated jitter, stretch (`integrated_jitter_stretch`) | ≤ 14 ps, stretch | 8.87 |  |  | model, estimate |
| IP power in lock, analog (`ip_power`) | ≤ 16 mW | 5.58 |  |  | schematic |
| Logic power, 250 MHz, activity of the locked loop (`logic_power`) | ≤ 16 mW | 0.525 |  |  | routed logic |
| Logic setup slack, worst of slow and fast, fdiv at 1.34 ns (`logic_setup_slack`) | ≥ 0 ps | +176.2 |  |  | routed logic |
| Logic hold slack, worst of slow and fast (`logic_hold_slack`) | ≥ 0 ps | +21.3 |  |  | routed logic |
| Logic route violations (`logic_route_violations`) | ≤ 0 | 0 |  |  | routed logic |
| Logic core area (`logic_area`) | reported | 1297.3 |  |  | routed logic |
| Logic bench failures (`logic_bench`) | ≤ 0 | 0 |  |  | RTL around the model |
| Calibration failure flagged where no band covers the channel (`logic_calibration_failure`) | ≥ 1 | 1 |  |  | RTL around the model |
| Unknown outputs after reset, Icarus (`logic_reset`) | ≤ 0 | 0 |  |  | RTL |
<!-- end of results -->

The corners are tt (0.70 V, 25 °C), ss (0.665 V, 125 °C) and ff (0.735 V, −40 °C), with resistors and capacitors at +15% at ss and −15% at ff through the parameters `rfac` and `cfac`, which every netlist reads. On ASAP7 a corner's `res` can only be `typ`, so sign-off prints "no corner sets res", and that note is expected. "Schematic" means the transistors of the SPICE netlists with 0.15 fF on every internal net, with no extracted layout, and "model" the real-number loop model fed from that corner's own block simulations. Each row's bench can be run alone as `signoff sim signoff/pll.toml BENCH --corner CORNER`.

The datasheet, `doc/datasheet.md`, describes the IP for integration: ports, registers and the start-up sequence, every row at each corner, the bandwidth, the margins with every wire load doubled, power and area by block, the crossings, temperature, noise by source, the plots and the open items. Every open row is in `signoff/pending` with its reason.

## CI time

CPU seconds a corner in the clean-clone CI run of commit 118f4f0 on 2 cores (`taskset -c 0,1`, empty HOME), as each bench printed its `cpu_s`, and in brackets those of the clean-clone 2-core run of commit 408f75c, before the cascoded bias, the pump's new amplifiers and the sequencer's time limit:

| Bench | tt | ss | ff | Sum |
|---|---|---|---|---|
| `loop_tran` | 975 (1075) | 995 (1085) | 945 (1184) | 2915 (3344) |
| `loop_model` | 1088 (1333) | 222 (296) | 217 (280) | 1526 (1909) |
| `vco` | 376 (512) | 354 (452) | 331 (477) | 1061 (1441) |
| `mmd` | 208 (313) | 204 (282) | 212 (293) | 624 (888) |
| `pump` | 113 (131) | 130 (156) | 119 (199) | 362 (486) |
| `logic` | 47 (54) | | | 47 (54) |
| `flow` (2 threads, one corner) | 1173 (1404) | | | 1173 (1404) |
| All benches and the flow | | | | 7708, 128.5 minutes (9526, 158.8 minutes) |

The four planted faults in the same run, each the `cpu_s` of its rerun on the patched copy:

| Fault | Slip | Caught by | CPU s |
|---|---|---|---|
| `lpf_c2_units` | C2 written as 1.16f | `integrated_jitter` at 21.83 ps (one `loop_model` corner, tt) | 1075 |
| `flow_period_units` | `fdiv`'s period written as 1.34, which ASAP7 reads in ps | `logic_setup_slack` at −1003.7 ps, the bench stopped after global route | 359 |
| `band_search_half` | band search keeps the wrong half | `logic_bench` with 13 failures | 44 |
| `vco_band_bits` | the band bits wired in reverse | `tests/test_vco_band_order.py` says "band order falls" (codes 15 and 16 on transistors at tt) | 11 |
| All | | | 1489, 24.8 minutes |

The plan's budget is 150 CPU minutes for the benches and the flow, no bench corner over 45 minutes, 30 CPU minutes for the faults, and 100 minutes of wall time for a clean-clone `.ci/run` on 2 cores with its installs and tests. The run of 118f4f0 holds all four: its benches and the flow summed 128.5 minutes, its largest corner was the flow (19.5 minutes), its faults summed 24.8 minutes, and the whole `.ci/run` took 81.1 minutes of wall time (1:21:06 by `/usr/bin/time`, 194% of a core on average). Most of the drop from 408f75c is the machine's speed, not the design: the flow, whose inputs grew by 77 cells, took 1173 s against 1404 s. For its first 40 minutes or so the run shared the machine with crossing and wire-load runs on the other six cores, which by the kit's own measurements raises CPU seconds, so its figures lean high rather than low. The next step down, to 125 and 25 minutes ahead of the tracking path, is the issue on CI time. The locked limits list the transistor loop first and the routed logic second, so on 2 cores `loop_tran`'s three corners and the flow start first and the short benches fill in behind them. Run times vary two- to threefold between machines.

The clean-clone CI run of commit 1dd3dba on 2 cores (`taskset -c 0,1`, empty HOME) ran the same decks as 118f4f0, whose product differs from it only in how the pump bench hands its static decks to the same number of workers, and printed the same figure for every row. It ended in SIGNOFF PASS, but on that machine every bench corner, the flow and every fault took 1.6 to 2.8 times its CPU seconds of 118f4f0 (the logic bench, which no change since touches, 2.5 times): `loop_tran` 1625, 1628 and 1761 s, `loop_model` 1993, 418 and 380, `vco` 614, 584 and 616, `mmd` 430, 476 and 498, `pump` 299, 291 and 338, `logic` 119 and the flow 2251, 14319 s or 238.6 minutes in all; the faults 2273 (`lpf_c2_units`), 670, 110 and 30 s, 51.4 minutes; and 152.6 minutes of wall time. That run holds only the 45-minute bound on a corner (the flow, 37.5 minutes), and misses the benches', the faults' and the wall-time budgets, which stay open in `signoff/pending` under `ci_cpu_budget`.

## Using it

The project needs ngspice 45 with the XSPICE `d_cosim` model and its `vlnggen` script, Verilator, Icarus Verilog, Python 3 with the packages in `requirements.txt`, the ASAP7 PDK under `$PDK_ROOT`, Yosys with `read_slang`, OpenROAD with the OpenROAD flow scripts under `$FLOW_HOME` (default `/opt/orfs/flow`), OpenSTA (`sta`), KLayout's Python module under `$PYTHON_EXE` for the routed plot, and the `signoff` command, which is the project's sign-off. Only a `signoff run` that ends in SIGNOFF PASS is signed off. SIGNOFF OPEN means that every miss is on the pending list.

The main job, the closed loop at the typical corner in the specification's two runs, followed by the model from the same start:

    make loop_tran

The tests, which install the Python packages first, as `make loop_tran` does:

    make test

`make all` builds the modulator's `d_cosim` library and the loop model's Verilator binary (`make model`), which the `loop_model` and `loop_tran` benches take and refuse when it is missing or older than a source; `make loop_model` and `make loop_tran` build them first. `make vco`, `make mmd`, `make pump`, `make loop_model` and `make loop_tran` run one bench at `CORNER=tt` (or `ss`, `ff`), `make logic` runs the logic bench, `make flow_run` runs the `flow` bench on the logic and records it in `doc/runs/flow_bench.txt`, and `make routed_plot` draws `doc/plots/routed_logic.png` from that run's GDS. `make signoff` runs the whole sign-off, as CI does in `.ci/run`. The longer runs are make targets whose records, failures too, go to `doc/runs/`: `make loop_tran_full` (the whole loop on transistors from the phase step, over an hour a corner), `make pump_seeds` (30 mismatch seeds), `make pump_settling` (the replica's settling after trim changes and after `hold` falls), `make -j4 crossings` (each block's shortest bench and `loop_tran` at the four crossings), `make drift` (the oscillator at tt from −40 °C to 125 °C), `make vco_gain` (the oscillator bench with every code at the four vset taps, for the local gain against its average, which the sign-off bench leaves out because it reads each band at the window ends alone), `make -j3 wireload` (every bench with 0.30 fF a net, one record a bench), `make noise` (the noise bench at tt outside sign-off, with the phase-noise plot) and `make loop_model_params` (the typical parameter file `model/params_tt.txt` that the logic bench reads). `make datasheet RUN=FOLDER RUN_NAME=...` writes `doc/datasheet.md` from its template `doc/datasheet.md.in`, the results table above and the tuning and lock plots from the folder that a `signoff run` leaves, normally `build/signoff/pll`, and stops on any figure that the folder or a record lacks.

## Repository

| Folder | Contents |
|---|---|
| `spice/` | One subcircuit a block |
| `bench/` | Bench scripts and their measurement code, and behavioural stand-ins in `bench/behav/` |
| `rtl/` | The control logic, the modulator and its co-simulation build |
| `model/` | The real-number loop model, the small-signal loop, the noise budget, the typical parameter file and the bit-exact Python model of the modulator |
| `signoff/` | Sign-off configuration, the locked limits and the pending list |
| `doc/` | The datasheet and its template, the design review table, notes on each design failure met, recorded runs in `doc/runs/`, and the plots and tables with their generators |
| `tests/` | Unit tests, with inputs written here in `tests/cases/` |
