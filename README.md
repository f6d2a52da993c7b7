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

RESULTS_TABLE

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
