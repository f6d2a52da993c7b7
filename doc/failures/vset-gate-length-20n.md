# vset: redrawn at the 20 nm gate

## What was seen
With the offset mirrors (`Nin`, `Nsink`, `Nturn`, `Npdiode`, `Nsource`) and the hold switches simply redrawn from `l=40n` to `l=20n` at the same fins, both offset currents rose from 10.1 to about 10.6 µA and the source ran 0.27 µA above the sink at ss. The upper offset tap moved up by 2.7 mV at tt and 4.3 mV at ss. The off hold switches leaked 0.15 nA at ss with the tap at the high end of the window and vctl at the low end, and 0.16 nA the other way round, more than twice the 0.065 and 0.080 nA of the 40 nm switches.

## Cause
At 20 nm the drain voltage sets the current more strongly. The sink's drain sits at the lower offset tap, about 50 mV above its diode, so it copies too much, and the PMOS side inherits the error of `Nturn`. A single 20 nm switch also leaks about twice as much as the 40 nm one when it is off.

## Fix
The three NMOS mirrors now sit over 5 kΩ each (`{rdegeneration*rfac}`, 50 mV at 10 µA), which brings the currents back to within 2.1% of 10 µA and the two offset currents to within 0.15 µA of each other. The PMOS pair needs no degeneration, because the source's drain sits within 20 mV of the diode's at every corner. Each hold switch is now a stack of two 8-fin pairs, and the stack effect holds its leakage at ss to 0.060 and 0.092 nA, near the old figures.

The stack has 3.65 kΩ on at ss against 2.75 kΩ for the old switch, so the tap now settles onto the 12.8 pF filter more slowly. It still settles to 1 mV at ss 190 ns before the end of the 1.28 µs that the logic waits after each tap change. Wider stacks would settle faster, but at 10 fins the leakage at ss would rise to about 0.115 nA.

## Figures
From the pump bench (`signoff sim signoff/pll.toml pump`, schematic), before on f0bc667 with the 20 nm bias of 83a9f8b (the same as at 49a9b26) and after on this commit:

- taps at tt: 0.2998, 0.3589, 0.4402 and 0.4998 V before, 0.3000, 0.3596, 0.4404 and 0.5000 V after
- taps at ss: 0.2847, 0.3328, 0.4258 and 0.4747 V before, 0.2854, 0.3343, 0.4275 and 0.4754 V after
- taps at ff: 0.3149, 0.3849, 0.4546 and 0.5249 V before, 0.3149, 0.3853, 0.4544 and 0.5249 V after
- settling to 1 mV: 729 to 775 ns at tt, 1,039 to 1,091 ns at ss and 483 to 515 ns at ff
- hold leakage, tap high and vctl low: 0.0026 to 0.0031 nA at tt, 0.065 to 0.060 nA at ss and 0.0041 to 0.0043 nA at ff

The oscillator bench at ff on this commit reads the window ends at 0.3144 and 0.5242 V, against 0.3145 and 0.5244 V at 49a9b26. The leakage the other way round and the currents come from an operating-point deck of the pump bench's tap deck with a second leakage probe.
