# pfd: redrawn at the 20 nm gate

## What was seen
The keepers (`l=40n`), the dn delay pull-up (`l=60n`) and the reset delay inverters (`l=80n`) were redrawn at `l=20n`. With the same fins and nothing else changed, reset came 20 ps earlier at tt, the up and down pulses shrank by as much, and dn ended 2 ps after upb rose instead of 8 ps. That moved the nominal static phase at mid window from -1.7 to +2.4 ps.

A first fix that gave the dn delay a stack of two 20 nm PMOS devices kept the timing, but in the pump bench at ff (on that version, before this commit) five of the ten seeds' static decks lost their operating point. The bench then found it by its 100 ns transient, which took about 50 s a deck, and those seeds came out at -14 to -47 ps. The static phase at ff was 46.7 ps against 16.2 ps before, and the bench's CPU time at ff went from 120 s to 371 s.

## Cause
A 20 nm inverter at one fin is twice as fast as the 80 nm one, so the reset delay roughly halved. The stack puts one more node between two devices that can both be off at DC, and at -40 °C the tiny leakage leaves it nearly floating. The added device line also moves every later mismatch draw of the pump and the bias by one place, so those seeds were new draws as well. We did not separate the two causes. A version without the added node converged on the same seeds as the old one.

## Fix
The keepers are single 20 nm devices at one fin. Against a 3 sigma adverse draw, the reset pull-up still lifts `refout` to 0.42 V at ss, above the 0.33 V at which `upint` switches (0.48 V with the old keeper), and the edge stack pulls it to 0.18 V at ff against 0.35 V.

The reset delay keeps its two inverters at one fin and loads each with 0.7 fF (`{cdelay*cfac}`). Reset now comes 57.7, 81.8 and 42.0 ps after the reference edge at tt, ss and ff, against 57.7, 77.5 and 44.6 ps before. These figures come from the bench's nominal static deck.

The dn delay inverter takes 0.3 fF on `dndelay`, which slows the end of dn, and a pull-down of two fins, so that dn starts on time. dn now ends 6.4, 8.7 and 4.8 ps after upb rises at tt, ss and ff, against 7.9, 10.7 and 5.8 ps before, and starts within 1.5 ps of its old time. The device count stays at 53, so the seeds keep their draws.

## Figures
From the pump bench (`signoff sim signoff/pll.toml pump`, schematic), before on f0bc667 with the 20 nm bias of 83a9f8b and after on this commit:

- static phase, worst seed: 16.6 to 17.7 ps at tt, 16.7 to 17.6 ps at ss, and 16.2 to 33.9 ps at ff (50 ps allowed)
- nominal static phase: 7.0 to 7.5 ps at tt, 6.8 to 7.3 ps at ss and 6.5 to 7.1 ps at ff
- reference spur at ss: -76.2 dBc before and after
- CPU time: 75 to 79 s at tt, 105 to 107 s at ss and 120 to 151 s at ff

At ff the worst seed is seed 1, the one seed whose static deck loses its operating point both before and after, with every version of the PFD that we tried. The other seeds stay within 2.3 ps of their old figures, and the worst of them is seed 10 at 17.3 ps. Where the bench finds the operating point by its transient, the `.ic` on the filter is not kept. The three window points of seed 1 start at 9 to 15 mV instead of 0.315, 0.42 and 0.525 V, so its figure is not taken inside the control window at all. It gave 6.8 ps before and 33.9 ps now, and 30.1 or 35.2 ps with a transient of 30 or 400 ns.

The PFD keeps its device count and gains three capacitors and no node, and the static decks take the same number of time points as before. The same static deck of seed 7 at ff took 6.4 and 8.5 s before and 6.0 and 8.8 s after, run twice each on the shared machine, so we read the CPU figures above as load on that machine rather than as a cost of the redraw.
