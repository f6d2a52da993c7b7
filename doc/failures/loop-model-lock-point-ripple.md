# Loop model gave a pulse's ripple as the lock point

The C2 slip (C2 at 1.16 fF where 1.16 pF is meant) was planted at tt on the loop with every gate at 20 nm. Its `loop_model` run crashed in the noise measurement and did not fail `integrated_jitter`. At 13.5 the model reported a lock point of band 10 at 0.2326 V, under the 0.30 V window. The oscillator measured there ran 8% off the carrier, and the noise bench stopped.

The cause was the printed figure. The model printed `vctl` at the last event before the line was written. That node carries each pump pulse's Icp R1 step and, after the pulse, its charge over C2. At the nominal C2 this moved the printed lock point by 3 to 11 mV. With C2 a thousand times small it moved 12.8's lock point 0.22 V under the point where the table gives the carrier.

The model now prints the filter's settled voltage as the lock point. This is its charge over its capacitance at the instant of the line, which is the loop's mean control voltage once it is locked. The logic bench judges its window check on the same voltage. On the nominal test parameters at 12.8, the settled voltage lies within 0.7 mV of the table's voltage for the carrier at either C2 (test of the lock point in the loop model's tests). The old figure was 3 mV off at the nominal C2 and 218 mV off with the slip. At tt, the logic bench's lock points moved by 3 to 11 mV (logic bench record at tt).
