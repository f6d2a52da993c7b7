# bedframe-pll

bedframe-pll is a fractional-N clock generator for the core and fabric clocks of a system-on-chip. It multiplies a 250 MHz reference to any frequency from 3.2 to 4.8 GHz (N = 12.8 to 19.2) on ASAP7 low-threshold FinFETs at 0.7 V ±5%, from −40 to 125 °C. The oscillator has no spiral: it is a gyrator-C active inductor whose coarse bands come from binary-weighted triode legs and whose fine tuning adds gyrator bias current through a one-transistor V-to-I. Every analog block is a hand-written transistor subcircuit simulated in ngspice, and the modulator is SystemVerilog that runs inside the transistor loop through `d_cosim`.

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

Figures at the typical corner (tt, 0.70 V, 25 °C) unless a column says otherwise. "Schematic" means transistors simulated from the SPICE netlists with 0.15 fF on every internal net and no extracted layout. Each figure names the bench that made it, run as `signoff sim signoff/pll.toml BENCH --corner CORNER`.

| Row | Limit | tt | ss | ff | Bench | Source |
|---|---|---|---|---|---|---|
| Lowest band's low end | ≤ 3.2 GHz | 2.222 | 2.250 | 3.031 | `vco` | schematic |
| Highest band's high end | ≥ 4.8 GHz | 7.005 | 5.514 | 9.798 | `vco` | schematic |
| Least overlap of adjacent bands | ≥ 0.334 | 0.748 | 0.783 | 0.728 | `vco` | schematic |
| Ratio errors at 5.28 GHz, ratios 9 to 23 | 0 | 0 of 35 | 0 of 35 | 0 of 35 | `mmd` | schematic |
| Static phase error before trim, worst of 10 seeds | ≤ 50 ps | 14.4 | 14.8 | 16.1 | `pump` | schematic |
| Reference spur, integer channel | ≤ −33 dBc (ss) | | −80.1 (worst of 10 seeds) | | `pump` | schematic |
| Closed loop locks on 16 + 1/3 | 1 | 1 | 0 | 1 | `loop_tran` | schematic |
| IP power in lock, analog | ≤ 16 mW | 0.631 | 0.593 (not locked) | 0.740 | `loop_tran` | schematic |

The closed loop at tt, from the 200 ps phase step (`loop_tran`, schematic, recorded in `doc/runs/loop_tran_tt.txt`):

| Figure | Value |
|---|---|
| Phase step seen by the loop | 200.6 ps |
| Mean phase error, last 32 reference cycles, less the modulator's own phase | −1.17 ps (limit ±5 ps) |
| Cycle slips, divider count errors | 0, 0 |
| `vctl` in lock | 0.374 V |
| Band code, trim code, pump current | 12, 19, 47.5 µA |
| Oscillator gain at the preset | 3.28 GHz/V |
| Crossover and phase margin (bench estimate from that gain and the simulated filter impedance) | 7.99 MHz, 56.4° |
| Time until the 8-cycle mean error stays within 5 ps | 512 ns |
| Transistors in the run, CPU time of the loop run, of the whole bench | 478, 450 s, 555 s (see the note below) |

Power in lock at tt by block (mW): `vco` 0.446, `cp` 0.077, `vset` 0.050, `bias` 0.028, `mmd` 0.016, `cml2cmos` 0.013, `pfd` 0.002.

![Bands at tt](doc/plots/tuning_tt.png)

![Lock at tt](doc/plots/lock_tt.png)

The plots are made by `doc/plots/tuning.py` from the `vco_table.csv` of the `vco` run at tt, and by `doc/plots/lock.py` from the `loop_tran` run at tt above.

Other figures of the block benches (schematic):

| Figure | tt | ss | ff | Bench |
|---|---|---|---|---|
| Largest step between adjacent codes | 4.7% | 3.2% | 6.1% | `vco` |
| Narrowest fine range | 13.3% | 10.1% | 16.9% | `vco` |
| Fine-tuning gain near 4.1 GHz | 3.13 GHz/V | 2.58 GHz/V | 3.73 GHz/V | `vco` |
| Local gain against the window average (plan ±10%) | 0.87 to 1.12 | 0.69 to 1.17 | 0.78 to 1.16 | `vco` |
| `vset` taps (V) | 0.299, 0.358, 0.439, 0.499 | 0.284, 0.332, 0.425, 0.474 | 0.314, 0.384, 0.454, 0.524 | `vco` |
| Output duty cycle | 49.5% | 49.0% | 49.8% | `vco` |
| Up/down mismatch over the window, no mismatch draw | 0.08% | 0.70% | 0.04% | `pump` |
| Up/down mismatch, worst of 10 seeds | 15.2% | 12.0% | 19.9% | `pump` |
| Divider sampling lead before its output edge | 0.59 ns | 0.61 ns | 0.59 ns | `mmd` |
| CPU time of the bench, stock ngspice (CI) | 1343 s | 1373 s | 1438 s | `vco` |
| CPU time of the bench, stock ngspice (CI) | 1570 s | 1623 s | 1576 s | `mmd` |
| CPU time of the bench, stock ngspice (CI) | 721 s | 830 s | 808 s | `pump` |

The closed-loop CPU times above were measured with the faster ngspice 45 build that the design machines run. CI runs the stock build, which took 5.5 times as long on the loop's first 18 ns, so the loop run alone needs about 45 CPU minutes a corner in CI. That is over the 30 minutes a corner that the specification allows, so `loop_tran` must move to the specification's two runs (settling with behavioural oscillator and dividers, then ten reference cycles on transistors). This is not done yet and is on the pending list.

The loop does not lock at ss yet: `vctl` runs to the rail and the loop slips cycles (`doc/runs/loop_tran_ss_ff.txt`, `doc/failures/loop-slow-corner-rail.md`). The oscillator misses the plan's ±10% gain linearity, drifts by about ±9% at a fixed code over temperature against a 13% fine range, and the pump's up and down currents differ by up to 20% under a mismatch draw. These stay on the pending list. Nothing in the table comes from the loop model, which is not built yet, so jitter, fractional spurs, phase margin and bandwidth after trim, calibration and model agreement are not reported.

Rows not yet met or not yet built are in `signoff/pending`, with a reason each.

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
| `mash3` | `rtl/mash3.sv` | `clk rst_n hold n_int[4:0] n_frac[23:0] ratio[4:0]` | MASH 1-1-1 with 24-bit accumulators, clocked by `fdiv`. |

### Changes against the plan

- The loop filter is R1 = 5.8 kΩ, C1 = 11.6 pF and C2 = 1.16 pF in place of 14 kΩ, 4.8 pF and 0.48 pF. The oscillator's fine-tuning gain came out near 3.3 GHz/V, twice the plan's 1.6 GHz/V, which put the pump trim at its lowest code. The new values keep the zero and the C1/C2 ratio and move the trim to mid-range (code 19 at tt).
- `pfd` has a `hold` input. While `vset` drives `vctl` during band search and trim, the pump must be off, or the loop cancels the tap through its own phase error and the trim reads no gain.
- `vco` has an `iref` port, and a `bias` block copies the one `iref` input to the three blocks that need it.
- The `vset` window ends and midpoint are 3/7 and 5/7 of `vdd`, so they do not move with resistor spread. Only the ±40 mV offsets are `iref` times a resistor. The window therefore follows the supply by ±5% (0.285 to 0.475 V at 0.665 V).
- `mash3` has a `hold` input that restarts its sequence.

## Using it

The project needs ngspice 45 with the XSPICE `d_cosim` model and its `vlnggen` script, Verilator, Icarus Verilog, Python 3 with the packages in `requirements.txt`, the ASAP7 PDK under `$PDK_ROOT`, and the `signoff` command, which is the project's sign-off. Only a `signoff run` that ends in SIGNOFF PASS is signed off. SIGNOFF OPEN means that every miss is on the pending list.

The main job, the closed transistor loop locking at the typical corner:

    make loop_tran

The tests:

    make test

`make vco`, `make mmd` and `make pump` run one bench at `CORNER=tt` (or `ss`, `ff`). `make signoff` runs the whole sign-off, as CI does in `.ci/run`.

## Repository

| Folder | Contents |
|---|---|
| `spice/` | One subcircuit a block |
| `bench/` | Bench scripts and their measurement code, and behavioural stand-ins in `bench/behav/` |
| `rtl/` | The modulator and its co-simulation build |
| `model/` | Bit-exact Python model of the modulator |
| `signoff/` | Sign-off configuration, the locked limits and the pending list |
| `doc/` | Design review table and notes on each design failure met |
| `tests/` | Unit tests, with inputs written here in `tests/cases/` |
