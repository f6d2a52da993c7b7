# cp: up and down currents drift apart under mismatch

## What was seen
The first pump matched up and down within 0.2% at every corner without mismatch. Under the ten mismatch seeds of the pump bench the worst seed (seed 3) had 30% more up than down current at tt, and its static phase error was 24 ps. The output current at code 16 spread from 29 to 58 uA over the seeds.

## Cause
The replica amplifier makes the replica's source equal to the replica's sink, so the output branch matches only as well as each output device matches its replica. The sink legs (l=40n, 1.25 uA a fin) and the source (64 fins at l=20n) ran in weak inversion, where gm/I is 25 to 34 per volt, so the 15 mV/sqrt(nfin) threshold spread turned into 4 to 10% of current for every pair. In seed 3 the two 32-fin code-16 legs differed by 10.8 mV.

## Fix
The sink legs, their replicas, the input diode and the amplifier tails are now l=320n with twice the fins, which moves them towards moderate inversion and halves the spread of a pair. The source and its replica are 256 fins at l=80n, still in weak inversion so that they keep 0.1 V of headroom at 0.5 V out and ss, but with half the spread. The larger replica node needed the compensation capacitor raised from 4 to 8 pF to keep the replica loop's overshoot under 10% at ff. Without mismatch up and down still match within 0.7% over 0.30 to 0.50 V at codes 8, 16 and 31 at every corner.
