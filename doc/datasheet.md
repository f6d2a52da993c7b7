<!-- Made by doc/tables/datasheet.py from doc/datasheet.md.in and the run folder of the clean-clone CI run of commit 118f4f0 on 2 cores. Edit the template and run make datasheet. -->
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

The analog blocks are transistor-level SPICE subcircuits and the control logic is SystemVerilog. This is a pre-layout design: no analog block is drawn, and every figure below comes from simulation of the schematic, from the real-number loop model fed by those simulations, or from the routed logic. Each table says which. Unless a figure names another run, it comes from the clean-clone CI run of commit 118f4f0 on 2 cores.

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
| `cal_fail` | out | `refclk` | High when no band covers the channel, or when `fdiv` gave no edge for the time limit (status bit `fdiv_missing`). The sequencer holds until the next restart |
| `clkout` | out | | 3.2 to 4.8 GHz, rail to rail. Not valid until `locked`. Also the divider's input. Every figure here is with one kit BUFx2 input (BUFx2_ASAP7_75t_L) as its only outside load, so a larger clock tree must be buffered next to the IP |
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
| 2 status | `locked`, `cal_fail`, `chan_err`, `fdiv_missing` | 0, 1, 2, 3 | RO | 0 | Lock, calibration failure, rejected channel, and a calibration failure because `fdiv` stopped. `fdiv_missing` is only set together with `cal_fail` |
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
5. If `cal_fail` rises instead, read the status word. With `fdiv_missing` clear, no band covers the channel at this corner. With `fdiv_missing` set, the divider stopped giving edges (see below). Either way the loop stays open until the next restart.

The sequencer first holds `vctl` on the tap 40 mV below the window's midpoint and the modulator at its start. Band search then counts `fdiv` against the reference, with the modulator running on the channel word, and keeps the band that holds the channel with two counts of margin nearer its centre. The trim counts 2048 reference cycles at mid − 40 mV and mid + 40 mV and sets the pump current so that the loop gain, and with it the crossover, is the same on every band. The loop then closes, and the lock detector reports lock after 32 windows of 64 cycles whose phase count stays within ±2. During band search and trim `clkout` steps through bands from below 3.2 GHz up to band search's fastest clock, 6.29 GHz at ff, so it must be gated until `locked` is high.

An accepted channel write or a `trim_constant` write while enabled, a control write with `enable` set, or a phase count beyond ±4 in lock starts calibration again, and `locked` falls two reference cycles later. Any of these writes also clears `cal_fail` and `fdiv_missing`.

Every wait for the `fdiv` side has a time limit of 128 reference cycles (0.51 µs at 250 MHz). From preset to lock, 128 reference cycles without an `fdiv` edge end calibration in the fail state with `cal_fail` and `fdiv_missing` set, and so does a preset whose channel and hold handshakes take 128 cycles from the restart. An oscillator that has not started, a supply dip at power-up or a stuck divider therefore ends with both bits set at most 134 reference cycles (0.54 µs) after the `enable` write, the restart or the last `fdiv` edge, whichever is later. The extra six cycles are the Gray synchronizer and the registered outputs. The limit is 39 times the slowest legitimate `fdiv` cycle, ratio 23 on the lowest band's low end (1.74 GHz at ss and −40 °C, 13.2 ns), and five times the longest preset handshake at that cycle (about 26 reference cycles). The fail state stands when `fdiv` returns, and a restart calibrates again from the preset. The control window of `vctl` is 3/7 to 5/7 of the supply, so it follows the supply.

## Performance

Every row of the specification and of the project at each corner, from the clean-clone CI run of commit 118f4f0 on 2 cores. "Schematic" means the transistors of the SPICE netlists with 0.15 fF on every internal net. "Model" means the real-number loop model around the real logic, fed from that corner's own block simulations. Limits marked stretch are printed and gate nothing, and "reported" rows have no limit.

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

Integrated jitter is an estimate from simulated impulse sensitivities and device noise (Noise and jitter below). The closed loop on transistors is shown by two runs at each corner: a settling run from a 200 ps phase step with the oscillator, its output buffer and the divider as stand-ins fitted at that corner, and ten reference cycles on transistors alone from lock, started 30 ps ahead and 30 ps behind. `model_agreement` is the largest difference between the settling run and the model from the same start, as a share of the step. The loop's bandwidth is its open-loop crossover. The closed-loop −3 dB bandwidth is about 1.6 times higher:

| Bandwidth | tt | ss | ff |
|---|---|---|---|
| Crossover, open loop, over the channel grid (MHz) | 7.83 to 8.10 | 7.79 to 7.88 | 8.20 to 8.53 |
| Closed-loop −3 dB, widest channel (MHz) | 13.07 | 12.96 | 13.48 |

In the settling run the loop locked on band 15 with trim 22 at tt, with a worst 8-cycle mean phase error of 2.77 ps and 7.56 ps rms over the 32 judged cycles, and `vctl` at 0.410 V. At ss the figures were 1.90 ps, 7.01 ps and 0.388 V, and at ff 2.03 ps, 8.85 ps and 0.409 V. The transistor pair's half-difference fell from 30.0 ps to −2.65 ps at tt in ten cycles, against −2.48 ps in the model.

Other block figures, schematic:

| Figure | tt | ss | ff |
|---|---|---|---|
| Largest frequency step between adjacent codes (%) | 4.07 | 3.00 | 5.79 |
| Narrowest fine range (%) | 11.5 | 11.3 | 13.0 |
| Fine-tuning gain near 4.1 GHz (MHz/V) | 2582 | 2658 | 2890 |
| Frequency change for a 3% lower `iref` (%) | −0.90 | −2.36 | −0.37 |
| `clkout` duty cycle (%) | 50.0 | 49.8 | 50.0 |
| Bias current to the oscillator, nominal (µA), and its largest error over 10 seeds (%) | 394.8, −2.9 | 396.0, −2.3 | 396.0, −2.9 |
| Bias current to the pump, nominal (µA), and its largest error over 10 seeds (%) | 9.9, −3.3 | 10.0, −1.7 | 9.9, −3.5 |
| Bias current to the tap source, nominal (µA), and its largest error over 10 seeds (%) | 9.9, −3.3 | 10.0, −1.9 | 9.9, −3.5 |
| Pump current at trim code 16 (µA) | 40.4 | 41.5 | 40.6 |
| Pump up against down, worst of 10 seeds (%) | 1.27 | 0.98 | 1.57 |
| Pump buffer's and replica amplifier's tail, least margin over saturation across the window (mV) | 78, 110 | 98, 151 | 72, 94 |
| Pump buffer's offset across the window, highest and lowest (mV) | +5.2, −4.0 | +8.3, −4.9 | +4.7, −3.7 |
| Band search's fastest clock (GHz) | 5.427 | 5.162 | 6.292 |
| Divider sampling lead before its output edge (ns) | 0.547 | 0.563 | 0.470 |

The fine-tuning gain is not linear across the window. Its local value runs from 0.83 to 1.12 of its average at tt (`make vco_gain`, schematic), against a design target of ±10%, which is an open item below.

## Power

Supply power at tt in lock on 16 + 1/3, read in the transistor pair's run that starts 30 ps ahead, and the routed logic's power at 250 MHz with the switching activity of the locked loop:

| Block | Power at tt (mW) | Source |
|---|---|---|
| Oscillator (`vco`) | 5.028 | schematic, transistor pair |
| Output buffer (`cml2cmos`) | 0.013 | schematic, transistor pair |
| Divider (`mmd`) | 0.017 | schematic, transistor pair |
| Charge pump (`cp`) | 0.108 | schematic, transistor pair |
| Phase detector (`pfd`) | 0.002 | schematic, transistor pair |
| Tap source (`vset`) | 0.049 | schematic, transistor pair |
| Bias (`bias`) | 0.360 | schematic, transistor pair |
| Control logic (`pll_ctrl`) | 0.525 | routed logic, OpenSTA |
| All, against the 16 mW goal | 6.10 | |

The specification's power row takes the analog blocks alone, 5.58 mW against 16 mW. The oscillator takes most of it, because it is impedance-scaled for its share of the jitter.

## Area

Devices by block, counted from the netlists by `doc/tables/area.py`, with resistors and capacitors at their nominal values. None of them is drawn. Every gate is 20 nm long, the kit's one gate length, and `tests/test_gate_length.py` fails on any other length in `spice/`. Mirrors that need a low gm/I, in the bias block, the pump and the tap source, take source degeneration from resistors rather than long gates.

| Block | Transistors | Fins | Longest gate | Capacitors | Resistors |
|---|---|---|---|---|---|
| Oscillator (`vco`) | 39 | 2509 | 20 nm | 4.18 pF in 8 | 12.4 kΩ in 5 |
| Output buffer (`cml2cmos`) | 14 | 32 | 20 nm | 0.04 pF in 2 | 200 kΩ in 2 |
| Divider (`mmd`) | 223 | 324 | 20 nm |  |  |
| Phase detector (`pfd`) | 52 | 111 | 20 nm | 0.0017 pF in 3 |  |
| Charge pump (`cp`) | 41 | 15284 | 20 nm | 9 pF in 2 | 172 kΩ in 14 |
| Tap source (`vset`) | 27 | 180 | 20 nm |  | 37 kΩ in 9 |
| Bias (`bias`) | 12 | 24872 | 20 nm |  | 38.5 kΩ in 7 |
| Loop filter (`lpf`) | 0 | 0 |  | 12.8 pF in 2 | 5.8 kΩ in 1 |
| All | 408 | 43312 | 20 nm | 26 pF in 17 | 466 kΩ in 38 |

The loop filter is R1 = 5.8 kΩ in series with C1 = 11.6 pF, and C2 = 1.16 pF across it. Its 12.8 pF and the pump's 9 pF of compensation and dump capacitors make up most of the analog area once they are drawn.

The routed control logic has 5543 cells with 732.0 µm² of cell area in a core of 1297.3 µm² (stock ASAP7 OpenROAD flow).

## Doubled wire loads

With no analog layout, every internal net's estimated wire load is doubled from 0.15 fF to 0.30 fF and every row is measured again. The 0.15 fF figures are the clean-clone CI run of commit 118f4f0 on 2 cores, and the 0.30 fF figures come from `make -j3 wireload` on the cascoded bias and the pump's new amplifiers, one record a bench (`doc/runs/wireload_BENCH.txt`, schematic). The `loop_model` record is of commit d2c844d, the `pump` record of 118f4f0 and the others of b6d938a. The three differ only in the noise bench's reset-pulse deck, which `loop_model` alone runs, and in records. The margin change is the change in the distance to the nearer limit, negative where the row comes closer to it.

| Row | Limit | Corner | 0.15 fF | 0.30 fF | Margin change |
|---|---|---|---|---|---|
| `band_low_end` | ≤ 3.2 GHz | tt | 2.136 | 2.134 | +0.0017 |
| `band_low_end` | ≤ 3.2 GHz | ss | 2.125 | 2.122 | +0.0028 |
| `band_low_end` | ≤ 3.2 GHz | ff | 2.802 | 2.800 | +0.0024 |
| `band_high_end` | ≥ 4.8 GHz | tt | 6.588 | 6.576 | −0.012 |
| `band_high_end` | ≥ 4.8 GHz | ss | 5.213 | 5.199 | −0.014 |
| `band_high_end` | ≥ 4.8 GHz | ff | 9.859 | 9.846 | −0.013 |
| `band_overlap` | ≥ 0.334 | tt | 0.7257 | 0.7265 | +0.00078 |
| `band_overlap` | ≥ 0.334 | ss | 0.7794 | 0.78 | +0.00056 |
| `band_overlap` | ≥ 0.334 | ff | 0.664 | 0.6673 | +0.0033 |
| `divider_ratio` | ≤ 0 | tt | 0 | 0 | +0 |
| `divider_ratio` | ≤ 0 | ss | 0 | 0 | +0 |
| `divider_ratio` | ≤ 0 | ff | 0 | 0 | +0 |
| `static_phase_error` | ≤ 50 ps | tt | 10.2 | 13.9 | −3.7 |
| `static_phase_error` | ≤ 50 ps | ss | 12.7 | 16.8 | −4.1 |
| `static_phase_error` | ≤ 50 ps | ff | 10.2 | 13.2 | −3 |
| `reference_spur` | ≤ −33 dBc | ss | −80.5 | −80.7 | +0.16 |
| `reference_spur_stretch` | ≤ −38 dBc, stretch | ss | −80.5 | −80.7 | +0.16 |
| `fractional_spur` | ≤ −35 dBc | tt | −43.7 | −43.8 | +0.052 |
| `fractional_spur` | ≤ −35 dBc | ss | −45.4 | −45.4 | +0.015 |
| `fractional_spur` | ≤ −35 dBc | ff | −42.3 | −40.8 | −1.6 |
| `phase_margin` | ≥ 50° | tt | 56.4 | 56.4 | −0.0068 |
| `phase_margin` | ≥ 50° | ss | 55.4 | 55.4 | +0.05 |
| `phase_margin` | ≥ 50° | ff | 55.4 | 55.4 | −0.026 |
| `bandwidth_low` | ≥ 6 MHz | tt | 7.83 | 7.97 | +0.13 |
| `bandwidth_low` | ≥ 6 MHz | ss | 7.79 | 7.73 | −0.053 |
| `bandwidth_low` | ≥ 6 MHz | ff | 8.20 | 8.17 | −0.028 |
| `bandwidth_high` | ≤ 10 MHz | tt | 8.10 | 8.16 | −0.058 |
| `bandwidth_high` | ≤ 10 MHz | ss | 7.88 | 7.83 | +0.053 |
| `bandwidth_high` | ≤ 10 MHz | ff | 8.53 | 8.59 | −0.062 |
| `calibration` | ≤ 0 | tt | 0 | 0 | +0 |
| `calibration` | ≤ 0 | ss | 0 | 0 | +0 |
| `calibration` | ≤ 0 | ff | 0 | 0 | +0 |
| `lock_time` | reported | tt | 55.8 | 55.8 |  |
| `lock_time` | reported | ss | 55.7 | 55.7 |  |
| `lock_time` | reported | ff | 55.8 | 55.8 |  |
| `lock_typical` | ≥ 1 | tt | 1 | 1 | +0 |
| `lock_corners` | ≥ 1 | tt | 1 | 1 | +0 |
| `lock_corners` | ≥ 1 | ss | 1 | 1 | +0 |
| `lock_corners` | ≥ 1 | ff | 1 | 1 | +0 |
| `model_agreement` | ≤ 20 % | tt | 14.0 | 14.2 | −0.18 |
| `model_agreement` | ≤ 20 % | ss | 12.3 | 11.8 | +0.56 |
| `model_agreement` | ≤ 20 % | ff | 16.6 | 16.3 | +0.36 |
| `loop_gain_ratio` | 0.9 to 1.1 | tt | 0.9913 | 0.9925 | +0.0012 |
| `loop_gain_ratio` | 0.9 to 1.1 | ss | 0.9711 | 0.9596 | −0.012 |
| `loop_gain_ratio` | 0.9 to 1.1 | ff | 0.9455 | 0.9547 | +0.0091 |
| `bias_copy_error` | ≤ 5 % | tt | 3.3 | 3.3 | +0 |
| `bias_copy_error` | ≤ 5 % | ss | 2.2 | 2.2 | +0 |
| `bias_copy_error` | ≤ 5 % | ff | 3.5 | 3.5 | +0 |
| `static_offset` | −3 to 3 ps | tt | 0.6 | 2.2 | −1.6 |
| `static_offset` | −3 to 3 ps | ss | −0.1 | 1.7 | −1.6 |
| `static_offset` | −3 to 3 ps | ff | −0.8 | 0.4 | +0.47 |
| `integrated_jitter` | ≤ 20 ps | tt | 8.87 | 8.80 | +0.071 |
| `integrated_jitter_stretch` | ≤ 14 ps, stretch | tt | 8.87 | 8.80 | +0.071 |
| `ip_power` | ≤ 16 mW | tt | 5.58 | 5.60 | −0.023 |
| `logic_power` | ≤ 16 mW | tt | 0.53 | not run | |
| `logic_setup_slack` | ≥ 0 ps | tt | 176.2 | not run | |
| `logic_hold_slack` | ≥ 0 ps | tt | 21.3 | not run | |
| `logic_route_violations` | ≤ 0 | tt | 0 | not run | |
| `logic_area` | reported | tt | 1297.3 | not run | |
| `logic_bench` | ≤ 0 | tt | 0 | not run | |
| `logic_calibration_failure` | ≥ 1 | tt | 1 | not run | |
| `logic_reset` | ≤ 0 | tt | 0 | not run | |

Every row measured at 0.30 fF is met at tt, ss and ff. The logic rows have no 0.30 fF figure, because they come from the RTL and the routed logic, whose wires are its own.

## Crossings

Each block's shortest bench and `loop_tran` ran once at four crossings of the corners (the `make crossings` targets, schematic, records `doc/runs/cross_BENCH_CROSSING.txt`) on the cascoded bias and the pump's new amplifiers. Each record names its commit, and they differ from the clean-clone CI run of commit 118f4f0 on 2 cores only in records and in the noise bench's reset-pulse deck, which these runs do not reach.

| Bench | ss, −40 °C | ff, 125 °C, 0.665 V | ss, passives −15% | ff, passives +15% |
|---|---|---|---|---|
| `vco` low end, high end (GHz), overlap | 1.818, 5.462, 0.724 | 3.051, 8.582, 0.694 | 3.347 (missed), 7.472, 0.783 | 1.817, 6.668, 0.582 |
| `loop_model` margin (°), crossover (MHz), fractional spur (dBc) | 55.5, 7.49 to 7.80, −44.9 | 55.7, 8.57 to 8.83, −42.4 | 55.7, 8.57 to 10.04 (missed), −42.3, and 12.8 finds no band (missed) | 55.0, 7.47 to 8.30, −45.0 |
| `mmd` ratio errors at the clock (GHz) | 0 at 5.28 | 0 at 5.82 | 0 at 5.39 | 0 at 5.45 |
| `pump` static phase error (ps), reference spur (dBc) | 12.1, −85.2 | 13.7, not bound | 9.9, −75.4 | 11.2, not bound |
| `pump` bias copy error and up against down, worst of 10 seeds (%) | 3.62, 1.22 | 3.72, 1.09 | 2.74, 1.12 | 2.97, 1.28 |
| `pump` buffer and replica tails' least margin over saturation (mV) | 17, 13 | 130, 203 | 114, 181 | 64, 65 |
| `loop_tran` steady offset (ps), worst 8-cycle mean (ps), gain ratio, agreement (%) | +2.58, +4.63, 0.959, 11.7 | −4.13 (missed), −5.13 (not locked), 0.949, 21.6 (missed) | −1.05, +2.35, then the transistor pair stops on a timestep | −0.33, +1.66, 0.895 (missed), 12.2 |

Four crossings miss. Hot and fast at low supply, the pump's dump buffer has its largest offset near the loop's lock point. The loop settles to a steady offset beyond the 3 ps of the static offset row, the wander takes the 8-cycle means past the ±5 ps lock verdict, and the phase-step response differs from the model's by just over 20%. With the passives at −15% at ss, the lowest band starts above 3.2 GHz on the worst seed, so the loop model finds no band for 12.8, and one of the transistor pair's decks stops with a timestep too small. With the passives at +15% at ff, the transistor loop's gain comes out just under 0.9 of the model's. All four are open items below. The slow, cold crossing now locks within the static offset's 3 ps, every pump tail stays saturated over the window, and every bias copy stays within ±5%.

## Temperature

At a fixed band code the oscillator drifts with temperature (`make drift`, tt, schematic, `doc/runs/vco_drift.txt`, where the drift of every code is listed). A loop calibrated at 25 °C holds every grid channel at least 38 °C colder and 76.5 °C hotter. A larger change loses lock, and the logic then calibrates again, which takes the lock time above with `clkout` sweeping the bands. A tracking path that holds lock over the whole range is not built yet.

## Noise and jitter

ngspice has no periodic noise analysis and its devices are silent in a transient, so the jitter here is an estimate from simulated sensitivities and device noise, and no figure is the jitter of a noiseless run. The oscillator's impulse sensitivity comes from charge kicks at 30 phases of its cycle and its device noise from `.noise` at 30 instants of the cycle. The pump's noise is its output current density while it drives the filter, R1's is 4kTR, the reference has an assumed −150 dBc/Hz floor, and the modulator's quantization phase comes from the RTL-exact sequence through the measured pump curve. `model/noise_budget.py` takes each source through the closed loop at the trimmed point and integrates from 10 kHz to 125 MHz.

The ASAP7 model cards leave their noise parameters empty, so every device's channel and flicker noise takes BSIM-CMG's default parameters. The figures are what those defaults give, not fitted noise.

Jitter by source at tt, ps rms, shares adding in power (`loop_model`, model with measured noise, estimate). The oscillator is measured at the worst channel and scaled to the others as the square of the carrier, a design estimate:

| N | Band, trim | Jitter (ps) | Oscillator | Modulator | Pump | R1 | Reference |
|---|---|---|---|---|---|---|---|
| 12 + 4/5 | 8, 20 | 8.87 | 2.85 (measured) | 8.38 | 0.29 | 0.50 | 0.12 |
| 13 + 1/2 | 10, 20 | 8.24 | 2.88 (scaled) | 7.70 | 0.28 | 0.50 | 0.12 |
| 16 + 1/3 | 15, 22 | 7.09 | 2.87 (scaled) | 6.46 | 0.25 | 0.45 | 0.12 |
| 17 + 3/4 | 18, 22 | 6.46 | 2.90 (scaled) | 5.75 | 0.25 | 0.45 | 0.12 |
| 19 + 1/5 | 20, 24 | 6.13 | 2.85 (scaled) | 5.41 | 0.23 | 0.42 | 0.12 |

The worst channel's jitter is 8.87 ps, and 8.97 ps with the oscillator's flicker at ten times the default. The divider's and the output buffer's own edge jitter are left out of these figures. `make noise` measures them at 179 fs and 108 fs an edge, 0.068 ps and 0.051 ps at 12.8, which raise that run's 9.13 ps by under 0.001 ps (`doc/runs/noise_tt.txt` of commit 2d6c10a, schematic, estimate, with the design trim and a straight pump curve). In that run the oscillator reads L(1 MHz) = −79.5 dBc/Hz and L(10 MHz) = −100.1 dBc/Hz at 3.20 GHz, a figure of merit of −143.4 dB at 4.14 mW.

## Plots

![Bands at tt](plots/tuning_tt.png)

The oscillator's bands at tt from the `vco` bench's table in the clean-clone CI run of commit 118f4f0 on 2 cores, at the two ends of the control window (schematic).

![Settling at tt](plots/lock_tt.png)

The settling run of `loop_tran` at tt from the clean-clone CI run of commit 118f4f0 on 2 cores (schematic, with the oscillator, its output buffer and the divider as stand-ins fitted at tt).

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
| `cp` | `spice/cp.sp` | `up upb dn dnb out iref t0 t1 t2 t3 t4 vdd vss` | Current-steering pump with a dump-node buffer and a replica amplifier. Icp = 40.4 µA at code 16, code 8 to 31 |
| `vset` | `spice/vset.sp` | `vctl hold s0 s1 iref vdd vss` | Transmission gate onto `vctl` from four taps, the window ends at 3/7 and 5/7 of `vdd` and the midpoint ± 40 mV |
| `lpf` | `spice/lpf.sp` | `vctl vss` | R1 in series with C1, and C2 |
| `bias` | `spice/bias.sp` | `iref ivco icp ivset vdd vss` | Copies the 10 µA `iref` to the oscillator (400 µA), the pump and `vset` through cascoded 20 nm mirrors over source degeneration |
| `pll_core` | `spice/pll_core.sp` | `refclk clkout fdiv n0..n4 b0..b4 t0..t4 hold s0 s1 iref vdd vss` | The loop's analog top |
| `mash3` | `rtl/mash3.sv` | `clk rst_n hold channel_request n_int[4:0] n_frac[23:0] channel_ack hold_ack ratio[4:0]` | MASH 1-1-1 with 24-bit accumulators, clocked by `fdiv` |
| `pll_ctrl` | `rtl/pll_ctrl.sv` | `refclk rst_n fdiv addr[3:0] wdata[31:0] we rdata[31:0] band[4:0] trim[4:0] hold tap[1:0] ratio[4:0] locked cal_fail` | Registers, sequencer, band search, pump trim, lock detector and the modulator |

The filter is R1 = 5.8 kΩ, C1 = 11.6 pF and C2 = 1.16 pF. The oscillator's fine-tuning gain at tt is 2582 MHz/V at code 15, and these values put the crossover at 7.83 to 8.10 MHz with 56.4° of margin, with the trim at code 22 at N = 16 + 1/3. The trim holds Icp × Kvco / N constant, so R1's spread cancels through the taps. The PFD has a `hold` input because the pump must be off while `vset` drives `vctl` during band search and trim, or the loop cancels the tap through its own phase error and the trim reads no gain.

### Control logic

The logic runs on `refclk` except the modulator, which runs on `fdiv`. The divider's edge count crosses to `refclk` in Gray code, and band search, trim and the lock detector take their counts as differences of its samples. Band search counts with the modulator running on the whole channel word, so the target count is exactly the number of reference cycles. A binary search at mid-window finds the two codes that bracket the channel, both are counted at the window ends, and the code that holds the channel with two counts of margin nearer its centre is kept. Every tap change is followed by 320 reference cycles (1.28 µs) for `vctl` to settle. The sequencer watches the low four bits of the synchronized count, which change in every reference cycle that sees an edge, since `fdiv` gives at most three edges a reference cycle.

The channel word reaches the modulator through a toggle handshake and a shadow register loaded on one `fdiv` edge. The sequencer holds the modulator through a four-phase handshake, keeping the hold up until the modulator's acknowledge has come back through two flip-flops, since in lock the `fdiv` cycle runs up to 5.0 ns. A one-cycle hold was missed on 60 of 400 restarts with `fdiv` at 4.8 ns (`doc/runs/logic_restarts_before.txt`, RTL). With the handshake every hold is taken (`doc/runs/logic_tt.txt` and `logic_restarts_cycles.txt`).

`mash3` is pipelined so that each `fdiv` cycle holds one 24-bit adder, with the first two carries delayed by two and one cycles, so the noise transfer stays (1 − z⁻¹)³ and the ratio stays within `n_int` − 3 to + 4. Reset and hold load the accumulators so that the sequence is exactly that of the chained modulator from every start, and `model/mash.py` follows it cycle for cycle. On fractional channels the first accumulator takes one pseudo-random LSB a cycle from a 23-bit LFSR, because short-period fractions such as 1/4 otherwise gave lines up to −28 dBc through the loop. The dither moves the mean ratio by 2^-25, 7.5 Hz at the output. The pipeline is needed because band search drives the modulator at the oscillator's fastest counted frequency, 9 periods at 6.73 GHz at ff, 1.34 ns.

The routed logic comes from the stock ASAP7 OpenROAD flow with `flow/pll_ctrl.sdc`: `fdiv` at 1.34 ns at both corners with 500 ps of output delay on the ratio bits (the divider's sampling lead at ff and its swallow flip-flop's setup), `refclk` at 4 ns and a 5% derate. The `mmd` bench reads both numbers from the SDC and changes the ratio bits at the latest time they allow. The flow leaves the platform's adder map empty, since the kit's full-adder cells chained into a ripple that missed the cycle. The routed logic had 0.1762 ns of setup slack at the slow corner and 0.5371 ns at the fast one, and 0.0213 ns and 0.0487 ns of hold slack at fast and slow. The flow's LVS target fails as installed, so the routed logic has no LVS.

### Loop model

`model/pll_analog.sv` is the analog side in real numbers, event-driven at the reference and divider edges. The oscillator is f(band, vctl) interpolated in the table that `loop_model` measures at its corner. The PFD and pump deliver the measured charge against phase offset of the worst mismatch seed, scaled by the trim code. `vset` pulls `vctl` onto its tap with the measured time constant, and the filter is updated exactly between events. The divider is cycle-accurate with the real `mash3`. `model/loop_top.sv` places the model around `pll_ctrl`, or around static codes for the comparison with the transistor loop. Crossover and margin come from the small-signal loop at the codes that the logic chose and the local oscillator gain at the locked `vctl`, and the bench prints their difference from the model's own answer to a phase step (8.6% at tt).

### Transistor loop

The transistor loop is judged on a pair of ten-cycle runs from the settling run's state with the same ratio sequence, one started about 30 ps ahead and one about 30 ps behind. Half their difference cancels the modulator's charge and any common frequency offset of the oscillator against its table. It must speed the oscillator up when the reference leads, and it must follow the model's half-difference, run from the same state, within 6 ps at every cycle. The largest difference was 0.53, 0.99 and 1.26 ps at tt, ss and ff. Since that tolerance alone passes a loop with 0.7 to 1.4 times the model's gain, the pair also gives the ratio of the two gains: the model's pair is run again with the band's slope scaled from 0.5 to 1.6, and the factor whose half-difference matches the transistors' by least squares is `loop_gain_ratio`. Its fit residual was 0.28, 0.46 and 0.18 ps rms, where a change of 0.1 in the factor moves the half-difference by about 1.3 ps rms.

The pair runs at a 3 ps maximum step, 82 steps a cycle at the channel, and the settling run at 4 ps. At tt the settling runs at 1, 2 and 4 ps agree within 0.24 ps over a shortened window, and the 2 and 4 ps runs within 0.19 ps over the judged window (`doc/runs/loop_tran_step_check.txt`), and the pair's half-difference moved by at most 0.21 ps against a finer run (`doc/runs/loop_tran_pair_step_check.txt`). ss and ff were not checked against a finer run.

## Open items

Items that are not met or not built yet, as the pending list gives them:

| Item | Why it is open |
|---|---|
| `crossing_loop_tran_ff_hot` | at ff, 125 C and 0.665 V loop_tran does not lock: with the pump of the design review's R45 the settling run settles to a steady offset of -4.13 ps, whose worst 8-cycle mean reaches -5.13 ps against the lock verdict's 5 ps and the static offset's 3 ps, and model_agreement reads 21.55% against 20% (gain ratio 0.949); the pump buffer's offset runs from +12.8 to -1.9 mV over the window there (crossing runs of loop_tran and pump at ff_hot, commit b6d938a; earlier runs: 8c7ed71 with the first 20 nm pump, locked at -2.29 ps with 20.58%, and fa24718 with the bias's gate filter, -4.82 ps and 20.15%); a third attempt, a dump buffer with both halves cascoded, locks there at -1.95 ps with 20.61% against the model (loop_tran at ff_hot on branch issue32-buffer, commit 6a1e31d), and is not in the product because it has not run at tt, ss and the other crossings |
| `crossing_loop_tran_ss_passives` | at ss with the passives at 0.85 loop_tran's settling run locks (steady offset -1.05 ps, worst 8-cycle mean +2.35 ps), but the transistor pair's deck that starts ahead stops 54.66 ns in with a timestep too small on the PFD's supply node, so lock, agreement, gain ratio and power have no figure (crossing run of loop_tran at ss_passives, commit d2c844d); with the bias's gate filter it ran through and locked with gain ratio 1.080 and 18.82% (commit fa24718) |
| `crossing_loop_tran_ff_passives` | at ff with the passives at 1.15 loop_tran locks (steady offset -0.33 ps, 12.20% against the model), but loop_gain_ratio reads 0.895 against 0.9 (crossing run of loop_tran at ff_passives, commit d2c844d; 0.917 with the bias's gate filter at fa24718) |
| `crossing_vco_ss_passives` | at ss with the passives at 0.85 the lowest band starts at 3.347 GHz on the worst seed (3.269 GHz without mismatch) against 3.2 GHz, so loop_model there fails calibration on 12.8 (no band holds it) and crosses over at 10.04 MHz on 13.5 in band 0 against 10 MHz (crossing runs of vco and loop_model at ss_passives, commit d2c844d; earlier runs: 70f24e6 at 3.484 GHz, fa24718 at 3.428 GHz) |
| `bias_stack_saturation` | the cascoded bias of the design review's R43 holds every copy within 5% at every corner and crossing, but at ss most of its lower gates and the PMOS reference's cascode sit 14 to 70 mV under the model's own saturation voltage, against the plan's every stacked device saturated at ss; under ivco the oscillator's input leaves 0.24 V for two gates that need about 0.2 V saturated at 125 C, and three other arrangements failed elsewhere (operating point of the bench's bias deck at ss, commit 9742bc0, schematic) |
| `bias_noise` | the cascoded bias's input mirror puts about 9.3 nV/sqrt(Hz) of its degeneration resistor's noise on ivco at 1 MHz at tt, against 8.4 with the single-PMOS bias (a .noise run of the bench's bias deck, commit 64fde73, schematic, default noise parameters); a 40 kHz gate filter brought it to 1.4 but left the pump's static decks unsettled and was taken out; the noise budget of the bias paths and its near-DC reading belong to the design review's R54, which the tracking work takes |
| `params_tt_stale` | model/params_tt.txt, which the logic bench reads, was made from the loop before the cascoded bias and the pump amplifiers of this issue; make loop_model_params has not been run on them |
| `noise_divider_buffer` | loop_model's jitter, which integrated_jitter judges, leaves out the divider's and the output buffer's edge jitter, because measuring them (bench/edge_noise.py) costs about 2200 CPU s against the CI budget; make noise measures them, 179 and 108 fs an edge, 0.068 and 0.051 ps at 12.8, adding 0.0004 ps to its 9.13 ps (doc/runs/noise_tt.txt of 2d6c10a, on the long-gate blocks, schematic, estimate, not run again on the 20 nm blocks), with the time steps checked against finer runs (doc/runs/edge_noise_step_check.txt) |
| `vco_gain_linearity` | local V-to-I gain is 0.83 to 1.12 of its average at tt on the 20 nm oscillator, against the plan's 10 percent; the sign-off vco bench reads each band at the window ends only, and make vco_gain gives these figures (1.115 and 0.835, doc/runs/vco_gain_tt.txt of 70f24e6); ss and ff gave 0.71 to 1.15 and 0.78 to 1.14 on the long-gate oscillator and were not run again |
| `loop_step_check` | at tt the 1, 2 and 4 ps settling runs agree within 0.24 ps (8-cycle means) over a shortened run's window, 80 to 208 ns after the step, and over the judged window of the CI run (320 to 448 ns) the 2 and 4 ps runs agree within 0.19 ps, but that window has not been reached at 1 ps, where ngspice stopped with a timestep too small at 241.8 ns; these runs were at a relative tolerance of 0.1%, and the CI settling run now takes 0.2%, which moved its 8-cycle means by at most 0.23 ps at tt (doc/runs/loop_tran_settling_reltol.txt); every run here was on the long-gate blocks, and no finer run was made on the 20 nm blocks |
| `ci_cpu_budget` | the clean-clone CI run of 118f4f0 on 2 cores summed 128.5 CPU minutes over the benches and the flow, within the plan's 150 but over the 125 that the design review's R46 asks for before the tracking path lands; its faults summed 24.8 of 25 CPU minutes and its wall time was 81.1 of the 80 minutes asked (1:21:06), with crossing and wire-load runs on the other six cores for about its first 40 minutes |
