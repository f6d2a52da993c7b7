# vco bench: band table read before the oscillator had settled

## Seen
The bench fed the oscillator an ideal 10 uA, left `cml2cmos` with a 6.25 fF capacitor, and read the frequency from 7 to 12 ns. At ss, band 17, `vctl` 0.415 V it read 4.06 GHz, while the same circuit fed from `bias` (9.65 uA) read 3.89 GHz and was still falling 1% every 5 ns. Run as `pll_core` builds it, fed from `bias` with the divider cell and a kit buffer on the clock, band 17 at tap 2 (0.426 V) went from 4.25 GHz at 1 ns to 3.94 GHz at 7 ns and 3.786 GHz at 39 ns. The loop took its band, preset and gain from the early reading, and at ss the channel at 4.083 GHz fell outside the band it chose.

## Cause
Three differences from the loop: the bias current, the load on the clock, and above all the drift of the cross-coupled gates' bias (see the note on the gate bias drift), which the 7 to 12 ns window cut off halfway.

## Fix
Every bench deck feeds the oscillator through `bias` from a 10 uA `iref`, drives `vctl` from the `vset` taps with the loop filter on it, and loads `cml2cmos` with the first `div23` cell and a BUFx2_ASAP7_75t_L. Each code's frequency is read from the last of two windows that must agree within 0.2%, or the code is run again for longer. The gate bias now settles within a few nanoseconds, and the bench's reading at ss is checked against a 100 ns run of the same deck in the run record of the settling check.
