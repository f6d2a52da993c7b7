# vco: bands, fine range and gain moved by the redraw at the 20 nm gate

## Seen
The legs, their gate-bias diode Nb1 and the common-gate devices N3p and N3n were drawn at 150 nm and 40 nm, which the kit cannot build. Redrawn at 20 nm with the fins scaled by the ratio of the gate lengths, 1/7.5, the bands ran far too wide, because a 20 nm leg in deep triode gives about 3.6 times the conductance per fin of a 150 nm one at the same vb1, not 7.5 times. With the legs at 3.6 times fewer fins, the first `vco` bench run at ff stopped with "Timestep too small ... trouble with node iref" at 37 ns of the tap 0 deck, just after the step from code 17 to 16, where the outputs jumped by 0.14 V within one 3 ps step. The old netlist runs those decks clean.

## Cause
The fin count follows from the conductance per fin. With the legs at 20 nm the spread of the leg conductance from ss to ff drops from 2.6 to 2.2 times, so the corners need less range than before. N3 at 20 nm gives about 13 uA per fin against 9.5 at 40 nm, and at 7 fins its current through the legs folded codes 0 and 1 over at ss, so it went down to 5 fins. The timestep failure comes from the x nodes. The 150 nm legs put a large gate capacitance from xp and xn to vdd and the bit lines, and the 20 nm legs almost none, so the x nodes hang on the 2 pF across the followers alone. Scratch runs of the oscillator alone at ff and a 3 ps step failed in 3 of 16 decks with only the legs redrawn and in none with either the base leg or the bit legs left long. With 10 fF from each x node to vdd 4 of 24 failed, and with 30 fF none of 34.

## Fix
The base leg is 20 fins and the bit legs 3, 6, 12, 24 and 48, N3 is 5 fins and Nb1 is 5 fins, all at 20 nm. Each x node has 30 fF to vdd, and the integrating capacitors go from 2 pF to 1.8 pF to win back the band top that the new capacitance costs. The device count stays at 39. The figures below come from the schematic, in the `vco` bench at each corner, before in the CI run of 49a9b26 and after on the commit that brings this note. The runs after used the bias block at the 20 nm gate.

| row | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| f_low_ghz | 2.506 | 2.184 | 2.416 | 2.183 | 2.987 | 2.828 |
| f_high_ghz | 7.050 | 6.595 | 5.013 | 5.137 | 9.650 | 9.912 |
| overlap_min | 0.739 | 0.728 | 0.793 | 0.778 | 0.688 | 0.658 |
| step_max_pct | 4.33 | 4.03 | 3.09 | 2.98 | 5.33 | 5.77 |
| fine_range_min_pct | 12.65 | 11.42 | 10.10 | 11.26 | 14.98 | 12.82 |
| kvco_mhz_per_v | 2983 | 2587 | 2665 | 2660 | 3417 | 2868 |
| vco_power_mw | 4.66 | 4.69 | 4.32 | 4.43 | 5.15 | 5.47 |
| cpu_s | 358 | 394 | 384 | 461 | 347 | 438 |

Every row still passes, and both tight ends gain margin, the slow corner's high end by 2.5% and the fast corner's low end by 5%. The fine range at tt is 10% narrower and the gain at the lock code 13% lower, with the lock code at 15 instead of 12, which the loop model has to take from the new table. The hold capacitance costs most of it, since a tt run of the same legs without it and with 2 pF gave 12.74% and 2788 MHz/V at code 14. The CPU time went up by 10 to 26%, partly because the machine carried other runs at the same time, and it has not been separated from the circuit's own cost.

The two open crossings ran on the same commit. At the fast, hot, low-supply crossing (ff, 125 C, 0.665 V) the lowest band now starts at 3.048 GHz without mismatch and 3.168 GHz under seed 8, against 3.337 and 3.486 GHz before, so `band_low_end` is met there with 1% to spare. At the slow crossing with passives at 0.85 the bands rise with the code at every tap and `band_overlap` reads 0.785 in place of -1.29, but the lowest band still starts at 3.343 GHz without mismatch and 3.531 GHz under seed 8, against 3.580 and 3.792 GHz before, so `band_low_end` is still missed there by 10%.
