# bias: copied currents up to 15% off with one PMOS per output

## Seen
With each output of `bias` driving its own block's input (the oscillator's `Nref`, the pump's `Nin` diode over 10 kΩ and the tap source's input), the copies missed ±5% at every corner and crossing but ff with the passives at +15%. The table gives the error in percent of the design value (400, 10 and 10 µA) without mismatch and on the worst of the pump bench's ten seeds. The figures come from the bench's own operating-point deck (`bias_currents.deck`) with the same seeds, run by hand on the netlist of commit 796e897 (schematic), and agree with the clean-clone CI run and the crossing records.

| Corner | `ivco` nominal | `icp` nominal | `ivset` nominal | `ivco` worst | `icp` worst | `ivset` worst |
|---|---|---|---|---|---|---|
| tt | −0.3 | +3.0 | +1.5 | −3.8 | +6.8 | +5.7 |
| ss | −1.0 | +3.8 | +2.0 | −3.7 | +7.0 | +5.4 |
| ff | +1.0 | +4.2 | +2.7 | −3.2 | +8.7 | +7.7 |
| ss, −40 °C | −4.1 | −1.9 | −2.7 | −7.2 | −5.7 | −6.8 |
| ff, 125 °C, 0.665 V | +4.9 | +10.7 | +7.8 | +6.7 | +14.8 | +12.2 |
| ss, passives at 0.85 | +1.0 | +7.0 | +4.5 | +2.7 | +11.0 | +8.8 |
| ff, passives at 1.15 | −0.6 | +1.3 | +0.4 | −3.8 | +4.8 | +4.3 |

## Cause
Two things added up. First, no copy saw its reference's drain voltage. A 20 nm device in weak inversion has an output conductance of 0.5 to 0.9 per volt of its current near these points (model, ss and ff at 125 °C), and each output was one PMOS whose drain sat at its load. At ss the pump's copy had 0.33 V across it against 0.17 V on the PMOS diode, which alone gives about +4%. On the NMOS side `Nturn` had its drain on the PMOS gate, 0.14 V above `Nin`'s at ff hot and 0.15 V below it at ss cold, so every output moved together by a few percent at the crossings. Second, the 32-fin `Nin` set the mismatch that all three outputs share, about 1.2% of current per sigma at ff.

## Fix
Every mirror now holds its lower gate's drain at the reference's voltage. On the NMOS side each mirror is a 20 nm gate under a wider 20 nm gate on the same gate net, so the lower drains of `Nin` and `Nturn` both sit near nUT·ln(width ratio) at every corner. The PMOS reference is a low-voltage cascode whose cascode gates sit 70 mV under the mirror gate through `Rshift`, and every output is a mirror gate under a cascode gate. `Nin` went from 32 to 192 fins and the pump and tap copies from 32 to 128 fins for matching. The upper gate on `Nin` and the reference's cascode are 1.3 and 1.6 times wider than their ratios ask, which evens out the hot corners, where those two gates run with the least drain voltage, against the cold ones. A filter on the outputs' gates (1 MΩ, 4 pF to the supply, a pole near 40 kHz) was added against the input mirror's resistor noise and then left out, because it left the pump's static decks unsettled (see the note on the gate filter). In a `.noise` run of the bench's operating-point deck at tt, 1 MHz (schematic, with BSIM-CMG's default noise parameters), `Rin` put 8.4 nV/√Hz on `ivco` with the old mirrors, 9.3 nV/√Hz with the new ones and 1.4 nV/√Hz with the filter. The block went from 6 to 12 transistors. The copies below were measured with the filter in place. Without it the pump bench reads 3.29, 2.19 and 3.52% at tt, ss and ff (`BENCH_JOBS=2 signoff sim signoff/pll.toml pump --corner X`, commit ec566ce, schematic), since the PMOS gates' leakage no longer drops across the filter's resistor.

The largest copy error over the three outputs and the ten seeds (`bias_copy_error`, schematic) is now:

| Corner | Before | After | Run |
|---|---|---|---|
| tt | 6.8% | 3.52% | `signoff sim signoff/pll.toml pump --corner tt`, commit 9742bc0 |
| ss | 7.0% | 2.41% | the same at ss |
| ff | 8.7% | 3.70% | the same at ff |
| ss, −40 °C | 7.2% | 3.81% | `make cross-pump.ss_cold`, commit b122901 |
| ff, 125 °C, 0.665 V | 14.8% | 3.54% | `make cross-pump.ff_hot`, commit b122901 |
| ss, passives at 0.85 | 11.0% | 2.96% | `make cross-pump.ss_passives`, commit b122901 |
| ff, passives at 1.15 | 4.8% | 3.15% | the bench's bias deck by hand on the same ten seeds, commit 9402677, because the bench stops first (see the note on that stop) |

The oscillator's bands still hold with the new `ivco` (`signoff sim signoff/pll.toml vco` at commits b122901 and 9402677, whose netlists are those of 9742bc0, schematic): `band_low_end` 2.165, 2.184 and 2.821 GHz, `band_high_end` 6.642, 5.328 and 9.879 GHz and `band_overlap` 0.725, 0.782 and 0.660 at tt, ss and ff.
