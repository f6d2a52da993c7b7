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
Every figure below comes from the clean-clone CI run of commit 408f75c on 2 cores, whose sign-off ended in SIGNOFF PASS. Integrated jitter is an estimate from simulated sensitivities and device noise.

| Row | Limit | tt | ss | ff | Source |
|---|---|---|---|---|---|
| Lowest band's low end, worst of 10 seeds (`band_low_end`) | ≤ 3.2 GHz | 2.164 | 2.156 | 2.820 | schematic |
| Highest band's high end, worst of 10 seeds (`band_high_end`) | ≥ 4.8 GHz | 6.632 | 5.237 | 9.881 | schematic |
| Least overlap of adjacent bands, worst of 10 seeds (`band_overlap`) | ≥ 0.334 | 0.7091 | 0.7801 | 0.6657 | schematic |
| Divider ratio errors, ratios 9 to 23 at band search's fastest clock (`divider_ratio`) | ≤ 0 | 0 | 0 | 0 | schematic |
| Static phase error before trim, worst of 10 seeds (`static_phase_error`) | ≤ 50 ps | 11.6 | 11.3 | 12.0 | schematic |
| Reference spur, integer channel (`reference_spur`) | ≤ −33 dBc |  | −78.6 |  | schematic |
| Reference spur, stretch (`reference_spur_stretch`) | ≤ −38 dBc, stretch |  | −78.6 |  | schematic |
| Worst fractional spur over the fraction grid (`fractional_spur`) | ≤ −35 dBc | −43.8 | −45.1 | −42.3 | model |
| Least phase margin after trim over the channel grid (`phase_margin`) | ≥ 50° | 56.4 | 55.3 | 55.6 | model |
| Lowest crossover after trim over the channel grid (`bandwidth_low`) | ≥ 6 MHz | 8.13 | 7.92 | 8.47 | model |
| Highest crossover after trim over the channel grid (`bandwidth_high`) | ≤ 10 MHz | 8.32 | 8.01 | 8.76 | model |
| Grid channels where calibration fails (`calibration`) | ≤ 0 | 0 | 0 | 0 | model with the logic |
| Longest time from enable to lock (`lock_time`) | reported | 55.8 | 55.7 | 55.8 | model with the logic |
| Closed loop locks on 16 + 1/3, typical corner (`lock_typical`) | ≥ 1 | 1 |  |  | schematic |
| Closed loop locks on 16 + 1/3 (`lock_corners`) | ≥ 1 | 1 | 1 | 1 | schematic |
| Model against the transistor loop after a phase step (`model_agreement`) | ≤ 20 % | 14.2 | 12.8 | 18.8 | model against schematic |
| Transistor loop's gain against the model's (project row) (`loop_gain_ratio`) | 0.9 to 1.1 | 0.9822 | 0.9657 | 0.9247 | model against schematic |
| Integrated jitter, 10 kHz to 125 MHz, worst grid channel (`integrated_jitter`) | ≤ 20 ps | 9.10 |  |  | model, estimate |
| Integrated jitter, stretch (`integrated_jitter_stretch`) | ≤ 14 ps, stretch | 9.10 |  |  | model, estimate |
| IP power in lock, analog (`ip_power`) | ≤ 16 mW | 5.57 |  |  | schematic |
| Logic power, 250 MHz, activity of the locked loop (`logic_power`) | ≤ 16 mW | 0.512 |  |  | routed logic |
| Logic setup slack, worst of slow and fast, fdiv at 1.34 ns (`logic_setup_slack`) | ≥ 0 ps | +135.0 |  |  | routed logic |
| Logic hold slack, worst of slow and fast (`logic_hold_slack`) | ≥ 0 ps | +20.9 |  |  | routed logic |
| Logic route violations (`logic_route_violations`) | ≤ 0 | 0 |  |  | routed logic |
| Logic core area (`logic_area`) | reported | 1279.8 |  |  | routed logic |
| Logic bench failures (`logic_bench`) | ≤ 0 | 0 |  |  | RTL around the model |
| Calibration failure flagged where no band covers the channel (`logic_calibration_failure`) | ≥ 1 | 1 |  |  | RTL around the model |
| Unknown outputs after reset, Icarus (`logic_reset`) | ≤ 0 | 0 |  |  | RTL |
<!-- end of results -->

The corners are tt (0.70 V, 25 °C), ss (0.665 V, 125 °C) and ff (0.735 V, −40 °C), with resistors and capacitors at +15% at ss and −15% at ff through the parameters `rfac` and `cfac`, which every netlist reads. On ASAP7 a corner's `res` can only be `typ`, so sign-off prints "no corner sets res", and that note is expected. "Schematic" means the transistors of the SPICE netlists with 0.15 fF on every internal net, with no extracted layout, and "model" the real-number loop model fed from that corner's own block simulations. Each row's bench can be run alone as `signoff sim signoff/pll.toml BENCH --corner CORNER`.

The datasheet, `doc/datasheet.md`, describes the IP for integration: ports, registers and the start-up sequence, every row at each corner, the bandwidth, the margins with every wire load doubled, power and area by block, the crossings, temperature, noise by source, the plots and the open items. Every open row is in `signoff/pending` with its reason.

## CI time

CPU seconds a corner in the clean-clone CI run of commit 408f75c, on 2 cores (`taskset -c 0,1`, empty HOME), as each bench printed its `cpu_s`, and in brackets that of the clean-clone 2-core run of commit 989b802 earlier the same day, whose benches differ only in `loop_model`'s lock point and the frozen-instant solver option:

| Bench | tt | ss | ff | Sum |
|---|---|---|---|---|
| `loop_tran` | 1075 (791) | 1085 (818) | 1184 (864) | 3344 (2473) |
| `loop_model` | 1333 (947) | 296 (207) | 280 (194) | 1909 (1348) |
| `vco` | 512 (362) | 452 (321) | 477 (321) | 1441 (1004) |
| `mmd` | 313 (196) | 282 (192) | 293 (203) | 888 (591) |
| `pump` | 131 (92) | 156 (113) | 199 (134) | 486 (339) |
| `logic` | 54 (40) | | | 54 (40) |
| `flow` (2 threads, one corner) | 1404 (1067) | | | 1404 (1067) |
| All benches and the flow | | | | 9526, 158.8 minutes (6862, 114.4 minutes) |

The four planted faults in the same run, each the `cpu_s` of its rerun on the patched copy:

| Fault | Slip | Caught by | CPU s |
|---|---|---|---|
| `lpf_c2_units` | C2 written as 1.16f | `integrated_jitter` at 22.31 ps (one `loop_model` corner, tt) | 1247 |
| `flow_period_units` | `fdiv`'s period written as 1.34, which ASAP7 reads in ps | `logic_setup_slack` at −1115.1 ps, the bench stopped after global route | 412 |
| `band_search_half` | band search keeps the wrong half | `logic_bench` with 10 failures | 55 |
| `vco_band_bits` | the band bits wired in reverse | `tests/test_vco_band_order.py` says "band order falls" (codes 15 and 16 on transistors at tt) | 14 |
| All | | | 1727, 28.8 minutes |

The plan's budget is 150 CPU minutes for the benches and the flow, no bench corner over 45 minutes, 30 CPU minutes for the faults, and 100 minutes of wall time for a clean-clone `.ci/run` on 2 cores with its installs and tests. The run of 408f75c misses the first of these: its benches and the flow summed 158.8 minutes. Its largest corner was the flow (23.4 minutes), its faults summed 28.8 minutes, and the whole `.ci/run` took 97.9 minutes of wall time (1:37:54 by `/usr/bin/time`, 195% of a core on average). The same decks ran 1.3 to 1.4 times slower than in the run of 989b802 on the same machine about four hours before: the flow, whose inputs did not change, took 1404 s against 1067 s, and the logic bench took 54 s against 40 s, and 56 s again on one core just after the run. Scaled by the flow's ratio, an estimate rather than a run, the benches would sum about 121 minutes at that run's speed. The budget therefore holds only while the machine runs as it did then, and the CPU sum stays on the pending list until the benches hold it on a slow run as well. The locked limits list the transistor loop first and the routed logic second, so on 2 cores `loop_tran`'s three corners and the flow start first and the short benches fill in behind them. Run times vary two- to threefold between machines.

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
