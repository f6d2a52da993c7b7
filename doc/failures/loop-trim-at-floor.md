# Closed loop: pump trim at the bottom of its range

## Seen
With the planned filter (R1 = 14 kΩ, C1 = 4.8 pF, C2 = 0.48 pF) the first locked run at tt needed trim code 8, the lowest code, for an 8.1 MHz crossover. At ff, where the oscillator gain is higher still, no code could bring the crossover down to 8 MHz.

## Cause
The oscillator's fine-tuning gain is 3.3 GHz/V at tt and 3.7 GHz/V at ff, about twice the 1.6 GHz/V the filter was sized for, so the loop gain `Icp × Kvco × R1` was twice the plan at the lowest current.

## Fix
R1 is 5.8 kΩ, C1 11.6 pF and C2 1.16 pF. The zero stays at R1 C1 = 67 ns and C1/C2 stays 10, so the phase margin is unchanged, while the same crossover now needs about 2.4 times the pump current. The loop chose codes 19 (tt), 25 (ss) and 19 (ff). The larger C1 slows the `vset` taps into the filter by the same factor, which the settling wait of band search must allow for.
