<!-- Made by doc/tables/datasheet.py from doc/datasheet.md.in and the run folder of the clean-clone CI run of commit 408f75c on 2 cores. Edit the template and run make datasheet. -->
# bedframe-pll datasheet

bedframe-pll is a fractional-N clock generator for the core and fabric clocks of a system-on-chip, on ASAP7 low-threshold FinFETs. It multiplies a 250 MHz reference by any N from 12.8 to 19.2 in steps of 2^-24, so its output covers 3.2 to 4.8 GHz. The oscillator is a gyrator-C active inductor with no spiral: 32 coarse bands come from binary-weighted triode legs, and the loop tunes within a band through the gyrator's bias current. The loop is third order and type II, and the logic trims the pump current to bring its crossover towards 8 MHz on every band. The IP calibrates itself after `enable` is written and reports lock through a register and a pin.

```
 refclk ──►┌─────┐ up/dn ┌────┐ vctl ┌─────┐ outp/n ┌──────────┐   clkout
           │ pfd ├──────►│ cp ├──┬──►│ vco ├───────►│ cml2cmos ├──┬──────►
   ┌──────►└──▲──┘       └─▲──┘  │   └──▲──┘        └──────────┘  │
   │ fdiv  hold            │trim │ lpf  │ band                      │
   │                       │     │ vset │                           │
   │   ┌───────────────────┴─────┴──────┴─── pll_ctrl ◄── register bus
   └───┤ mmd (4 × div23 + extension) ◄── n[4:0] ◄── mash3 ◄─ fdiv  │
       └───────────────────────────────────────────────────────────┘
```

The analog blocks are transistor-level SPICE subcircuits and the control logic is SystemVerilog. This is a pre-layout design: no analog block is drawn, and every figure below comes from simulation of the schematic, from the real-number loop model fed by those simulations, or from the routed logic. Each table says which. Unless a figure names another run, it comes from the clean-clone CI run of commit 408f75c on 2 cores.

## Operating conditions

| Corner | Process | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| tt | typical | 0.70 V | 25 °C | nominal |
| ss | slow | 0.665 V | 125 °C | +15% |
| ff | fast | 0.735 V | −40 °C | −15% |

The reference is a 250 MHz clock and `iref` a 10 µA current into the IP. Every internal net carries an estimated 0.15 fF of wire. Mismatch is drawn as a threshold offset of σ = 15 mV/√nfin on every transistor, with 10 fixed seeds wherever matching sets a row.

## Ports

| Port | Direction | Domain | Description |
|---|---|---|---|
| `refclk` | in | | 250 MHz reference. Clocks the logic and the register bus |
| `rst_n` | in | async | Active-low reset. Released into `refclk` through two flip-flops |
| `addr[3:0]`, `wdata[31:0]`, `we` | in | `refclk` | Register write port |
| `rdata[31:0]` | out | `refclk` | Register read data, one cycle after `addr` |
| `locked` | out | `refclk` | High while the lock detector reports lock |
| `cal_fail` | out | `refclk` | High when no band covers the channel. The sequencer holds until the next restart |
| `clkout` | out | | 3.2 to 4.8 GHz, rail to rail. Not valid until `locked` |
| `iref` | in | | 10 µA bias current, sunk by the IP |
| `vdd`, `vss` | supply | | 0.7 V ±5% |

## Registers

The register bus is synchronous to `refclk`. Reads are registered, so `rdata` shows the address of the previous cycle.

| Address | Field | Bits | Access | Reset | Meaning |
|---|---|---|---|---|---|
| 0 control | `enable` | 0 | RW | 0 | 1 calibrates and locks, 0 holds the loop open. A write with `enable` set restarts calibration |
| 0 | `band_force` | 1 | RW | 0 | Skip the band search and use `band_value` |
| 0 | `trim_force` | 2 | RW | 0 | Skip the trim and use `trim_value` (below 8 is applied as 8) |
| 0 | `band_value` | 12:8 | RW | 16 | Forced band code |
| 0 | `trim_value` | 20:16 | RW | 19 | Forced trim code |
| 1 channel | `n_frac` | 23:0 | RW | 0 | Fraction of N in units of 2^-24 |
| 1 | `n_int` | 28:24 | RW | 16 | Integer part of N. A word outside 12.8 to 19.2, or with bits 31:29 set, sets `chan_err` and is not applied. A good word clears `chan_err` and, when enabled, restarts calibration |
| 2 status | `locked`, `cal_fail`, `chan_err` | 0, 1, 2 | RO | 0 | Lock, calibration failure, rejected channel |
| 2 | `state` | 6:4 | RO | 0 | 0 idle, 1 preset, 2 band search, 3 trim, 4 close, 5 lock wait, 6 locked, 7 fail |
| 2 | `band`, `trim` | 12:8, 20:16 | RO | 16, 19 | Codes driven to the oscillator and the pump |
| 3 | `trim_constant` | 15:0 | RW | 2500 | Trim = round(constant / count difference). A write while enabled restarts calibration |
| 4 measure | `difference`, `phase` | 15:0, 23:16 | RO | 0 | Last trim count difference, and the lock detector's signed phase count |
| 5 to 15 | | | | 0 | Read zero, writes ignored |

## Start-up and calibration

After reset the loop is open, with band 16 and `vctl` held 40 mV below the window's midpoint, and the channel is N = 16. A typical start is:

1. Release `rst_n` with `refclk` running and `iref` applied.
2. Write the channel (address 1). Read the status word: `chan_err` set means the word was refused and the previous channel still stands.
3. Write `enable` (address 0, bit 0).
4. Wait for `locked`. From the `enable` write to `locked` takes at most 55.8 µs at tt, 55.7 µs at ss and 55.8 µs at ff over the channel grid (model with the logic).
5. If `cal_fail` rises instead, no band covers the channel at this corner. The loop stays open until the next restart.

The sequencer first holds `vctl` on the tap 40 mV below the window's midpoint and the modulator at its start. Band search then counts `fdiv` against the reference, with the modulator running on the channel word, and keeps the band that holds the channel with two counts of margin nearer its centre. The trim counts 2048 reference cycles at mid − 40 mV and mid + 40 mV and sets the pump current so that the loop gain, and with it the crossover, is the same on every band. The loop then closes, and the lock detector reports lock after 32 windows of 64 cycles whose phase count stays within ±2. During band search and trim `clkout` steps through bands from below 3.2 GHz up to band search's fastest clock, 6.31 GHz at ff, so it must be gated until `locked` is high.

An accepted channel write or a `trim_constant` write while enabled, a control write with `enable` set, or a phase count beyond ±4 in lock starts calibration again, and `locked` falls two reference cycles later. The control window of `vctl` is 3/7 to 5/7 of the supply, so it follows the supply.

## Performance

Every row of the specification and of the project at each corner, from the clean-clone CI run of commit 408f75c on 2 cores. "Schematic" means the transistors of the SPICE netlists with 0.15 fF on every internal net. "Model" means the real-number loop model around the real logic, fed from that corner's own block simulations. Limits marked stretch are printed and gate nothing, and "reported" rows have no limit.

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

Integrated jitter is an estimate from simulated impulse sensitivities and device noise (Noise and jitter below). The closed loop on transistors is shown by two runs at each corner: a settling run from a 200 ps phase step with the oscillator, its output buffer and the divider as stand-ins fitted at that corner, and ten reference cycles on transistors alone from lock, started 30 ps ahead and 30 ps behind. `model_agreement` is the largest difference between the settling run and the model from the same start, as a share of the step. The loop's bandwidth is its open-loop crossover. The closed-loop −3 dB bandwidth is about 1.6 times higher:

| Bandwidth | tt | ss | ff |
|---|---|---|---|
| Crossover, open loop, over the channel grid (MHz) | 8.13 to 8.32 | 7.92 to 8.01 | 8.47 to 8.76 |
| Closed-loop −3 dB, widest channel (MHz) | 13.45 | 13.18 | 13.86 |

In the settling run the loop locked on band 15 with trim 22 at tt, with a worst 8-cycle mean phase error of 3.25 ps and 7.98 ps rms over the 32 judged cycles, and `vctl` at 0.405 V. At ss the figures were 3.14 ps, 7.34 ps and 0.388 V, and at ff 2.39 ps, 9.59 ps and 0.405 V. The transistor pair's half-difference fell from 30.0 ps to −3.09 ps at tt in ten cycles, against −3.00 ps in the model.

Other block figures, schematic:

| Figure | tt | ss | ff |
|---|---|---|---|
| Largest frequency step between adjacent codes (%) | 4.04 | 2.96 | 5.72 |
| Narrowest fine range (%) | 11.6 | 11.3 | 12.8 |
| Fine-tuning gain near 4.1 GHz (MHz/V) | 2584 | 2660 | 2886 |
| Frequency change for a 3% lower `iref` (%) | −0.82 | −2.14 | −0.34 |
| `clkout` duty cycle (%) | 50.0 | 49.8 | 50.1 |
| Bias current to the oscillator, nominal (µA), and its largest error over 10 seeds (%) | 398.7, −3.8 | 395.9, −3.8 | 403.8, −3.3 |
| Bias current to the pump, nominal (µA), and its largest error over 10 seeds (%) | 10.3, +6.8 | 10.4, +7.0 | 10.4, +8.7 |
| Bias current to the tap source, nominal (µA), and its largest error over 10 seeds (%) | 10.1, +5.7 | 10.2, +5.4 | 10.3, +7.7 |
| Pump current at trim code 16 (µA) | 42.0 | 42.9 | 42.5 |
| Pump up against down, worst of 10 seeds (%) | 1.16 | 0.87 | 1.42 |
| Band search's fastest clock (GHz) | 5.444 | 5.162 | 6.306 |
| Divider sampling lead before its output edge (ns) | 0.545 | 0.563 | 0.469 |

The fine-tuning gain is not linear across the window. Its local value runs from 0.83 to 1.12 of its average at tt (`make vco_gain`, schematic), against a design target of ±10%, which is an open item below.

## Power

Supply power at tt in lock on 16 + 1/3, read in the transistor pair's run that starts 30 ps ahead, and the routed logic's power at 250 MHz with the switching activity of the locked loop:

| Block | Power at tt (mW) | Source |
|---|---|---|
| Oscillator (`vco`) | 5.016 | schematic, transistor pair |
| Output buffer (`cml2cmos`) | 0.013 | schematic, transistor pair |
| Divider (`mmd`) | 0.017 | schematic, transistor pair |
| Charge pump (`cp`) | 0.112 | schematic, transistor pair |
| Phase detector (`pfd`) | 0.002 | schematic, transistor pair |
| Tap source (`vset`) | 0.049 | schematic, transistor pair |
| Bias (`bias`) | 0.363 | schematic, transistor pair |
| Control logic (`pll_ctrl`) | 0.512 | routed logic, OpenSTA |
| All, against the 16 mW goal | 6.09 | |

The specification's power row takes the analog blocks alone, 5.57 mW against 16 mW. The oscillator takes most of it, because it is impedance-scaled for its share of the jitter.

## Area

Devices by block, counted from the netlists by `doc/tables/area.py`, with resistors and capacitors at their nominal values. None of them is drawn. Every gate is 20 nm long, the kit's one gate length, and `tests/test_gate_length.py` fails on any other length in `spice/`. Mirrors that need a low gm/I, in the bias block, the pump and the tap source, take source degeneration from resistors rather than long gates.

| Block | Transistors | Fins | Longest gate | Capacitors | Resistors |
|---|---|---|---|---|---|
| Oscillator (`vco`) | 39 | 2509 | 20 nm | 4.18 pF in 8 | 12.4 kΩ in 5 |
| Output buffer (`cml2cmos`) | 14 | 32 | 20 nm | 0.04 pF in 2 | 200 kΩ in 2 |
| Divider (`mmd`) | 223 | 324 | 20 nm |  |  |
| Phase detector (`pfd`) | 52 | 111 | 20 nm | 0.0017 pF in 3 |  |
| Charge pump (`cp`) | 39 | 15432 | 20 nm | 9 pF in 2 | 190 kΩ in 15 |
| Tap source (`vset`) | 27 | 180 | 20 nm |  | 37 kΩ in 9 |
| Bias (`bias`) | 6 | 2016 | 20 nm |  | 37.8 kΩ in 6 |
| Loop filter (`lpf`) | 0 | 0 |  | 12.8 pF in 2 | 5.8 kΩ in 1 |
| All | 400 | 20604 | 20 nm | 26 pF in 17 | 482 kΩ in 38 |

The loop filter is R1 = 5.8 kΩ in series with C1 = 11.6 pF, and C2 = 1.16 pF across it. Its 12.8 pF and the pump's 9 pF of compensation and dump capacitors make up most of the analog area once they are drawn.

The routed control logic has 5466 cells with 721.7 µm² of cell area in a core of 1279.8 µm² (stock ASAP7 OpenROAD flow).

## Doubled wire loads

With no analog layout, every internal net's estimated wire load is doubled from 0.15 fF to 0.30 fF and every row is measured again. The 0.15 fF figures are the clean-clone CI run of commit 408f75c on 2 cores, and the 0.30 fF figures come from `make -j3 wireload` of commit 70f24e6 on the 20 nm blocks, one record a bench (`doc/runs/wireload_BENCH.txt`, schematic). After that commit the pump bench's static runs moved their judged cycle to the second edge, and the bias figure's operating point took the transient fallback, and the wire-load runs were not made again. The margin change is the change in the distance to the nearer limit, negative where the row comes closer to it.

| Row | Limit | Corner | 0.15 fF | 0.30 fF | Margin change |
|---|---|---|---|---|---|
| `band_low_end` | ≤ 3.2 GHz | tt | 2.164 | 2.162 | +0.0019 |
| `band_low_end` | ≤ 3.2 GHz | ss | 2.156 | 2.153 | +0.0028 |
| `band_low_end` | ≤ 3.2 GHz | ff | 2.820 | 2.817 | +0.0028 |
| `band_high_end` | ≥ 4.8 GHz | tt | 6.632 | 6.619 | −0.013 |
| `band_high_end` | ≥ 4.8 GHz | ss | 5.237 | 5.224 | −0.013 |
| `band_high_end` | ≥ 4.8 GHz | ff | 9.881 | 9.867 | −0.014 |
| `band_overlap` | ≥ 0.334 | tt | 0.7091 | 0.7085 | −0.00057 |
| `band_overlap` | ≥ 0.334 | ss | 0.7801 | 0.7804 | +0.00023 |
| `band_overlap` | ≥ 0.334 | ff | 0.6657 | 0.6656 | −9.7e−05 |
| `divider_ratio` | ≤ 0 | tt | 0 | 0 | +0 |
| `divider_ratio` | ≤ 0 | ss | 0 | 0 | +0 |
| `divider_ratio` | ≤ 0 | ff | 0 | 0 | +0 |
| `static_phase_error` | ≤ 50 ps | tt | 11.6 | 15.5 | −3.9 |
| `static_phase_error` | ≤ 50 ps | ss | 11.3 | 15.4 | −4.2 |
| `static_phase_error` | ≤ 50 ps | ff | 12.0 | 15.2 | −3.2 |
| `reference_spur` | ≤ −33 dBc | ss | −78.6 | −78.6 | −0.048 |
| `reference_spur_stretch` | ≤ −38 dBc, stretch | ss | −78.6 | −78.6 | −0.048 |
| `fractional_spur` | ≤ −35 dBc | tt | −43.8 | −43.8 | +0.044 |
| `fractional_spur` | ≤ −35 dBc | ss | −45.1 | not run | |
| `fractional_spur` | ≤ −35 dBc | ff | −42.3 | −42.2 | −0.14 |
| `phase_margin` | ≥ 50° | tt | 56.4 | 56.4 | +0.018 |
| `phase_margin` | ≥ 50° | ss | 55.3 | not run | |
| `phase_margin` | ≥ 50° | ff | 55.6 | 55.6 | −0.037 |
| `bandwidth_low` | ≥ 6 MHz | tt | 8.13 | 8.01 | −0.12 |
| `bandwidth_low` | ≥ 6 MHz | ss | 7.92 | not run | |
| `bandwidth_low` | ≥ 6 MHz | ff | 8.47 | 8.42 | −0.047 |
| `bandwidth_high` | ≤ 10 MHz | tt | 8.32 | 8.21 | +0.11 |
| `bandwidth_high` | ≤ 10 MHz | ss | 8.01 | not run | |
| `bandwidth_high` | ≤ 10 MHz | ff | 8.76 | 8.76 | −0.0056 |
| `calibration` | ≤ 0 | tt | 0 | 0 | +0 |
| `calibration` | ≤ 0 | ss | 0 | not run | |
| `calibration` | ≤ 0 | ff | 0 | 0 | +0 |
| `lock_time` | reported | tt | 55.8 | 55.8 |  |
| `lock_time` | reported | ss | 55.7 | not run | |
| `lock_time` | reported | ff | 55.8 | 55.8 |  |
| `lock_typical` | ≥ 1 | tt | 1 | 1 | +0 |
| `lock_corners` | ≥ 1 | tt | 1 | 1 | +0 |
| `lock_corners` | ≥ 1 | ss | 1 | not run | |
| `lock_corners` | ≥ 1 | ff | 1 | 1 | +0 |
| `model_agreement` | ≤ 20 % | tt | 14.2 | 13.7 | +0.52 |
| `model_agreement` | ≤ 20 % | ss | 12.8 | not run | |
| `model_agreement` | ≤ 20 % | ff | 18.8 | 18.1 | +0.69 |
| `loop_gain_ratio` | 0.9 to 1.1 | tt | 0.9822 | 0.988 | +0.0058 |
| `loop_gain_ratio` | 0.9 to 1.1 | ss | 0.9657 | not run | |
| `loop_gain_ratio` | 0.9 to 1.1 | ff | 0.9247 | 0.9277 | +0.003 |
| `integrated_jitter` | ≤ 20 ps | tt | 9.10 | 9.05 | +0.053 |
| `integrated_jitter_stretch` | ≤ 14 ps, stretch | tt | 9.10 | 9.05 | +0.053 |
| `ip_power` | ≤ 16 mW | tt | 5.57 | 5.59 | −0.019 |
| `logic_power` | ≤ 16 mW | tt | 0.51 | not run | |
| `logic_setup_slack` | ≥ 0 ps | tt | 135.0 | not run | |
| `logic_hold_slack` | ≥ 0 ps | tt | 20.9 | not run | |
| `logic_route_violations` | ≤ 0 | tt | 0 | not run | |
| `logic_area` | reported | tt | 1279.8 | not run | |
| `logic_bench` | ≤ 0 | tt | 0 | not run | |
| `logic_calibration_failure` | ≥ 1 | tt | 1 | not run | |
| `logic_reset` | ≤ 0 | tt | 0 | not run | |

Every row measured at 0.30 fF is met. At ss neither transistor-loop bench gives a figure. `loop_model` stops on the worst seed's pump curve, which ends with a timestep too small at the window point's source under both option sets, and the transistor pair of `loop_tran` stops because its oscillator gives fewer than 8 cycles before the divider powers up. Both are the open item `wireload_ss`. The logic rows have no 0.30 fF figure, because they come from the RTL and the routed logic, whose wires are its own.

## Crossings

Each block's shortest bench and `loop_tran` ran once at four crossings of the corners (`make -j4 crossings`, schematic, records `doc/runs/cross_BENCH_CROSSING.txt`). Every run is on the 20 nm blocks. The `loop_tran` runs are of commit 8c7ed71, the `vco`, `mmd` and `loop_model` runs of 8c7ed71 and 70f24e6 as each record names, and the `pump` runs of the commit that its record names.

| Bench | ss, −40 °C | ff, 125 °C, 0.665 V | ss, passives −15% | ff, passives +15% |
|---|---|---|---|---|
| `vco` low end, high end (GHz), overlap | 1.808, 5.421, 0.726 | 3.143, 8.708, 0.715 | 3.484 (missed), 7.562, 0.788 | 1.817, 6.673, 0.578 |
| `loop_model` margin (°), crossover (MHz), fractional spur (dBc) | 55.5, 7.47 to 7.71, −45.0 | 56.0, 8.97 to 9.43, −42.4 | stops on the worst seed's pump curve (timestep too small) | 55.5, 7.54 to 7.75, −45.1 |
| `mmd` ratio errors at the clock (GHz) | 0 at 5.28 | 0 at 5.91 | 0 at 5.50 | 0 at 5.45 |
| `pump` static phase error (ps), reference spur (dBc) | 390.8, −52.2 | 13.6, not bound | 10.6, −74.4 | 283.9, not bound |
| `loop_tran` worst 8-cycle mean (ps), gain ratio, agreement (%) | 5.28 (not locked), 1.076, 10.3 | −3.32, 0.988, 20.6 (missed) | 3.14, 1.048, 19.2 | −1.52, 0.913, 11.9 |

Three crossings miss. Slow and cold, the transistor loop settles to a steady 3.48 ps offset, and the wander takes the worst 8-cycle mean past the ±5 ps lock verdict. Hot and fast at low supply, the loop locks with a −2.29 ps offset, but its phase-step response differs from the model's by just over the 20% that `model_agreement` allows. Slow with small passives, the lowest band starts above 3.2 GHz, and the loop model stops on the worst seed's pump curve. All three are open items below. The lowest codes no longer fold over at any crossing, and the hot, fast, low-supply crossing now calibrates every grid channel.

## Temperature

At a fixed band code the oscillator drifts with temperature (`make drift`, tt, schematic, `doc/runs/vco_drift.txt`, where the drift of every code is listed). A loop calibrated at 25 °C holds every grid channel at least 38 °C colder and 76.5 °C hotter. A larger change loses lock, and the logic then calibrates again, which takes the lock time above with `clkout` sweeping the bands. A tracking path that holds lock over the whole range is not built yet.

## Noise and jitter

ngspice has no periodic noise analysis and its devices are silent in a transient, so the jitter here is an estimate from simulated sensitivities and device noise, and no figure is the jitter of a noiseless run. The oscillator's impulse sensitivity comes from charge kicks at 30 phases of its cycle and its device noise from `.noise` at 30 instants of the cycle. The pump's noise is its output current density while it drives the filter, R1's is 4kTR, the reference has an assumed −150 dBc/Hz floor, and the modulator's quantization phase comes from the RTL-exact sequence through the measured pump curve. `model/noise_budget.py` takes each source through the closed loop at the trimmed point and integrates from 10 kHz to 125 MHz.

The ASAP7 model cards leave their noise parameters empty, so every device's channel and flicker noise takes BSIM-CMG's default parameters. The figures are what those defaults give, not fitted noise.

Jitter by source at tt, ps rms, shares adding in power (`loop_model`, model with measured noise, estimate). The oscillator is measured at the worst channel and scaled to the others as the square of the carrier, a design estimate:

| N | Band, trim | Jitter (ps) | Oscillator | Modulator | Pump | R1 | Reference |
|---|---|---|---|---|---|---|---|
| 12 + 4/5 | 8, 20 | 9.10 | 3.03 (measured) | 8.57 | 0.26 | 0.49 | 0.12 |
| 13 + 1/2 | 10, 20 | 8.48 | 3.06 (scaled) | 7.89 | 0.26 | 0.49 | 0.12 |
| 16 + 1/3 | 15, 22 | 7.30 | 3.05 (scaled) | 6.61 | 0.22 | 0.45 | 0.12 |
| 17 + 3/4 | 18, 23 | 6.91 | 3.02 (scaled) | 6.20 | 0.22 | 0.43 | 0.12 |
| 19 + 1/5 | 20, 24 | 6.35 | 3.03 (scaled) | 5.56 | 0.21 | 0.41 | 0.12 |

The worst channel's jitter is 9.10 ps, and 9.21 ps with the oscillator's flicker at ten times the default. The divider's and the output buffer's own edge jitter are left out of these figures. `make noise` measures them at 179 fs and 108 fs an edge, 0.068 ps and 0.051 ps at 12.8, which raise that run's 9.13 ps by under 0.001 ps (`doc/runs/noise_tt.txt` of commit 2d6c10a, schematic, estimate, with the design trim and a straight pump curve). In that run the oscillator reads L(1 MHz) = −79.5 dBc/Hz and L(10 MHz) = −100.1 dBc/Hz at 3.20 GHz, a figure of merit of −143.4 dB at 4.14 mW.

## Plots

![Bands at tt](plots/tuning_tt.png)

The oscillator's bands at tt from the `vco` bench's table in the clean-clone CI run of commit 408f75c on 2 cores, at the two ends of the control window (schematic).

![Settling at tt](plots/lock_tt.png)

The settling run of `loop_tran` at tt from the clean-clone CI run of commit 408f75c on 2 cores (schematic, with the oscillator, its output buffer and the divider as stand-ins fitted at tt).

![Phase noise at tt](plots/phase_noise_tt.png)

Phase noise by source at 12.8 from the `noise` bench (`make noise` of commit 2d6c10a, schematic, estimate).

![Routed logic](plots/routed_logic.png)

The routed control logic of `make flow_run` at commit 40ee06f, 38 × 38 µm, metals M1 to M6 over the cells.

## Design notes

### Blocks

| Block | File | Ports | Function |
|---|---|---|---|
| `vco` | `spice/vco.sp` | `vctl b0 b1 b2 b3 b4 outp outn iref vdd vss` | Active-inductor oscillator. Source followers with a gate capacitor and PMOS triode legs on their gates make the inductor. An AC-coupled cross-coupled pair and a second pair fed by the fine current restore Q, and crossed common-gate devices complete the gyrator. The band code b4..b0 switches five binary-weighted triode legs beside an always-on base leg |
| `cml2cmos` | `spice/cml2cmos.sp` | `inp inn out vdd vss` | AC-coupled self-biased inverters with a weak keeper, to rail to rail |
| `div23` | `spice/div23.sp` | `fin fout modin modout p vdd vss` | TSPC 2/3 cell |
| `mmd` | `spice/mmd.sp` | `fin fout n0 n1 n2 n3 n4 vdd vss` | Four `div23` cells and the extension, ratios 8 to 31. The fourth cell is stopped in its start state while the extension flip-flop, which takes `n4` at the third cell's end of cycle, is low |
| `pfd` | `spice/pfd.sp` | `ref fb hold up upb dn dnb vdd vss` | Tri-state PFD with about 40 ps in the reset path. `hold` keeps both flip-flops reset |
| `cp` | `spice/cp.sp` | `up upb dn dnb out iref t0 t1 t2 t3 t4 vdd vss` | Current-steering pump with a dump-node buffer and a replica amplifier. Icp = 42.0 µA at code 16, code 8 to 31 |
| `vset` | `spice/vset.sp` | `vctl hold s0 s1 iref vdd vss` | Transmission gate onto `vctl` from four taps, the window ends at 3/7 and 5/7 of `vdd` and the midpoint ± 40 mV |
| `lpf` | `spice/lpf.sp` | `vctl vss` | R1 in series with C1, and C2 |
| `bias` | `spice/bias.sp` | `iref ivco icp ivset vdd vss` | Copies the 10 µA `iref` to the oscillator (400 µA), the pump and `vset` through 20 nm mirrors over source degeneration |
| `pll_core` | `spice/pll_core.sp` | `refclk clkout fdiv n0..n4 b0..b4 t0..t4 hold s0 s1 iref vdd vss` | The loop's analog top |
| `mash3` | `rtl/mash3.sv` | `clk rst_n hold channel_request n_int[4:0] n_frac[23:0] channel_ack hold_ack ratio[4:0]` | MASH 1-1-1 with 24-bit accumulators, clocked by `fdiv` |
| `pll_ctrl` | `rtl/pll_ctrl.sv` | `refclk rst_n fdiv addr[3:0] wdata[31:0] we rdata[31:0] band[4:0] trim[4:0] hold tap[1:0] ratio[4:0] locked cal_fail` | Registers, sequencer, band search, pump trim, lock detector and the modulator |

The filter is R1 = 5.8 kΩ, C1 = 11.6 pF and C2 = 1.16 pF. The oscillator's fine-tuning gain at tt is 2584 MHz/V at code 15, and these values put the crossover at 8.13 to 8.32 MHz with 56.4° of margin, with the trim at code 22 at N = 16 + 1/3. The trim holds Icp × Kvco / N constant, so R1's spread cancels through the taps. The PFD has a `hold` input because the pump must be off while `vset` drives `vctl` during band search and trim, or the loop cancels the tap through its own phase error and the trim reads no gain.

### Control logic

The logic runs on `refclk` except the modulator, which runs on `fdiv`. The divider's edge count crosses to `refclk` in Gray code, and band search, trim and the lock detector take their counts as differences of its samples. Band search counts with the modulator running on the whole channel word, so the target count is exactly the number of reference cycles. A binary search at mid-window finds the two codes that bracket the channel, both are counted at the window ends, and the code that holds the channel with two counts of margin nearer its centre is kept. Every tap change is followed by 320 reference cycles (1.28 µs) for `vctl` to settle.

The channel word reaches the modulator through a toggle handshake and a shadow register loaded on one `fdiv` edge. The sequencer holds the modulator through a four-phase handshake, keeping the hold up until the modulator's acknowledge has come back through two flip-flops, since in lock the `fdiv` cycle runs up to 5.0 ns. A one-cycle hold was missed on 60 of 400 restarts with `fdiv` at 4.8 ns (`doc/runs/logic_restarts_before.txt`, RTL). With the handshake every hold is taken (`doc/runs/logic_tt.txt` and `logic_restarts_cycles.txt`).

`mash3` is pipelined so that each `fdiv` cycle holds one 24-bit adder, with the first two carries delayed by two and one cycles, so the noise transfer stays (1 − z⁻¹)³ and the ratio stays within `n_int` − 3 to + 4. Reset and hold load the accumulators so that the sequence is exactly that of the chained modulator from every start, and `model/mash.py` follows it cycle for cycle. On fractional channels the first accumulator takes one pseudo-random LSB a cycle from a 23-bit LFSR, because short-period fractions such as 1/4 otherwise gave lines up to −28 dBc through the loop. The dither moves the mean ratio by 2^-25, 7.5 Hz at the output. The pipeline is needed because band search drives the modulator at the oscillator's fastest counted frequency, 9 periods at 6.73 GHz at ff, 1.34 ns.

The routed logic comes from the stock ASAP7 OpenROAD flow with `flow/pll_ctrl.sdc`: `fdiv` at 1.34 ns at both corners with 500 ps of output delay on the ratio bits (the divider's sampling lead at ff and its swallow flip-flop's setup), `refclk` at 4 ns and a 5% derate. The `mmd` bench reads both numbers from the SDC and changes the ratio bits at the latest time they allow. The flow leaves the platform's adder map empty, since the kit's full-adder cells chained into a ripple that missed the cycle. The routed logic had 0.135 ns of setup slack at the slow corner and 0.5371 ns at the fast one, and 0.0209 ns and 0.0483 ns of hold slack at fast and slow. The flow's LVS target fails as installed, so the routed logic has no LVS.

### Loop model

`model/pll_analog.sv` is the analog side in real numbers, event-driven at the reference and divider edges. The oscillator is f(band, vctl) interpolated in the table that `loop_model` measures at its corner. The PFD and pump deliver the measured charge against phase offset of the worst mismatch seed, scaled by the trim code. `vset` pulls `vctl` onto its tap with the measured time constant, and the filter is updated exactly between events. The divider is cycle-accurate with the real `mash3`. `model/loop_top.sv` places the model around `pll_ctrl`, or around static codes for the comparison with the transistor loop. Crossover and margin come from the small-signal loop at the codes that the logic chose and the local oscillator gain at the locked `vctl`, and the bench prints their difference from the model's own answer to a phase step (8.8% at tt).

### Transistor loop

The transistor loop is judged on a pair of ten-cycle runs from the settling run's state with the same ratio sequence, one started about 30 ps ahead and one about 30 ps behind. Half their difference cancels the modulator's charge and any common frequency offset of the oscillator against its table. It must speed the oscillator up when the reference leads, and it must follow the model's half-difference, run from the same state, within 6 ps at every cycle. The largest difference was 0.74, 1.08 and 1.37 ps at tt, ss and ff. Since that tolerance alone passes a loop with 0.7 to 1.4 times the model's gain, the pair also gives the ratio of the two gains: the model's pair is run again with the band's slope scaled from 0.5 to 1.6, and the factor whose half-difference matches the transistors' by least squares is `loop_gain_ratio`. Its fit residual was 0.24, 0.47 and 0.09 ps rms, where a change of 0.1 in the factor moves the half-difference by about 1.3 ps rms.

The pair runs at a 3 ps maximum step, 82 steps a cycle at the channel, and the settling run at 4 ps. At tt the settling runs at 1, 2 and 4 ps agree within 0.24 ps over a shortened window, and the 2 and 4 ps runs within 0.19 ps over the judged window (`doc/runs/loop_tran_step_check.txt`), and the pair's half-difference moved by at most 0.21 ps against a finer run (`doc/runs/loop_tran_pair_step_check.txt`). ss and ff were not checked against a finer run.

## Open items

Items that are not met or not built yet, as the pending list gives them:

| Item | Why it is open |
|---|---|
| `crossing_loop_tran_ff_hot` | at ff, 125 C and 0.665 V loop_tran now locks (steady offset -2.29 ps, worst 8-cycle mean -3.32 ps, no slip), but model_agreement reads 20.58% against 20% (crossing run of loop_tran at ff_hot, commit 8c7ed71) |
| `crossing_loop_tran_ss_cold` | at ss and -40 C loop_tran does not lock: its settling run settles to a steady offset of +3.48 ps, and the wander takes the worst 8-cycle mean to +5.28 ps against the lock verdict's 5 ps (rms 7.11 ps, no slip, no ratio error, vctl 0.387 V), which also misses the design review's 3 ps for the static offset (crossing run of loop_tran at ss_cold, commit 8c7ed71) |
| `crossing_pump_transient_op` | at ss and -40 C static_phase_error reads 391 ps on mismatch seed 9 (9.3 ps without mismatch), and at ff with the passives at 1.15 284 ps on seed 8 (7.7 ps without), against 50 ps: those seeds' static decks find no operating point by gmin or source stepping and fall back to a 100 ns transient (optran), which leaves the pump's replica amplifier unsettled, since its 8 pF compensation slews for about 0.5 us, so every cycle of the run carries about -14 fC; a 1 us fallback ran past 3 CPU minutes for one deck and was stopped (crossing runs of pump at ss_cold and ff_passives, commit b2e35d5) |
| `wireload_ss` | with every net at 0.30 fF, neither transistor-loop bench gives a figure at ss: loop_model stops on the worst seed's pump curve, which ends with a timestep too small at the window point's source under both option sets (34.4 ns, the same failure as the crossing with the passives at 0.85), and loop_tran stops because the transistor pair's oscillator gives fewer than 8 cycles before the divider powers up; every other row is met at 0.30 fF at tt, ss and ff (make wireload of 70f24e6, doc/runs/wireload_*.txt) |
| `crossing_vco_ss_passives` | at ss with the passives at 0.85 the lowest band starts at 3.484 GHz on the worst seed (3.345 GHz without mismatch) against 3.2 GHz; the bands no longer fold over (overlap 0.788), and loop_model stops on the worst seed's pump curve, whose damped retry also ends with a timestep too small at the window point's source (crossing runs of vco and loop_model at ss_passives, commit 70f24e6) |
| `noise_divider_buffer` | loop_model's jitter, which integrated_jitter judges, leaves out the divider's and the output buffer's edge jitter, because measuring them (bench/edge_noise.py) costs about 2200 CPU s against the CI budget; make noise measures them, 179 and 108 fs an edge, 0.068 and 0.051 ps at 12.8, adding 0.0004 ps to its 9.13 ps (doc/runs/noise_tt.txt of 2d6c10a, on the long-gate blocks, schematic, estimate, not run again on the 20 nm blocks), with the time steps checked against finer runs (doc/runs/edge_noise_step_check.txt) |
| `vco_gain_linearity` | local V-to-I gain is 0.83 to 1.12 of its average at tt on the 20 nm oscillator, against the plan's 10 percent; the sign-off vco bench reads each band at the window ends only, and make vco_gain gives these figures (1.115 and 0.835, doc/runs/vco_gain_tt.txt of 70f24e6); ss and ff gave 0.71 to 1.15 and 0.78 to 1.14 on the long-gate oscillator and were not run again |
| `loop_step_check` | at tt the 1, 2 and 4 ps settling runs agree within 0.24 ps (8-cycle means) over a shortened run's window, 80 to 208 ns after the step, and over the judged window of the CI run (320 to 448 ns) the 2 and 4 ps runs agree within 0.19 ps, but that window has not been reached at 1 ps, where ngspice stopped with a timestep too small at 241.8 ns; these runs were at a relative tolerance of 0.1%, and the CI settling run now takes 0.2%, which moved its 8-cycle means by at most 0.23 ps at tt (doc/runs/loop_tran_settling_reltol.txt); every run here was on the long-gate blocks, and no finer run was made on the 20 nm blocks |
| `ci_cpu_budget` | the clean-clone CI run of 408f75c on 2 cores summed 158.8 CPU minutes over the benches and the flow against the plan's 150 (faults 28.8 of 30, wall 97.9 of 100 minutes); the same decks ran 1.3 to 1.4 times slower than in the run of 989b802 on the same machine four hours before (flow 1404 s against 1067 s on unchanged inputs, logic bench 54 s against 40 s), where they summed 114.4 minutes, so the benches need margin for a slow run |
