# Bias mirrors at the 20 nm gate

The bias mirrors were drawn at 4 µm (NMOS) and 1 µm (PMOS) to keep their gm/I near 10 per volt, but the kit draws only 20 nm gates. They are now 20 nm devices in weak inversion over source degeneration (150 mV on the NMOS side, 100 mV on the PMOS side), which brings the effective gm/I to about 7 per volt.

The long devices did not mirror well at the slow corner. With each output loaded as in the loop (the oscillator's reference diode, the pump's input and the tap source's input), an operating point at each corner gave these currents into the oscillator (schematic, commit f0bc667 for the long devices):

| | tt | ss | ff |
|---|---|---|---|
| long gates | 383 µA | 343 µA | 392 µA |
| 20 nm with degeneration | 399 µA | 396 µA | 404 µA |

The pump's and the tap source's 10 µA moved from 9.75, 9.12 and 9.91 µA to 10.15, 10.22 and 10.26 µA. Over ten mismatch seeds the oscillator's current spans 382 to 408 µA at tt with the new mirrors, against 362 to 395 µA before. The oscillator therefore runs about 15% more current at ss than the old bench runs did, which raises the slow corner's band ends.
