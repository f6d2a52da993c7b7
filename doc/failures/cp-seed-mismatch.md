# cp: up and down apart by 12 to 20% on the worst seed

## What was seen
With the sizes of the first fix for replica mismatch, the worst of the pump bench's ten mismatch seeds still had up and down currents 15.2% apart at tt, 12.0% at ss and 19.9% at ff, against the plan's 3% over the control window at every corner.

## Cause
Each output device matches its replica only to its own threshold offset. The operating point at tt had the code 16 sink leg at a gm/I of 16 per volt (64 fins at 0.63 µA a fin and l=320n) and the source at 27 per volt (256 fins at l=80n), so one sigma of either device's threshold moved its current by 2.5 to 3%. The legs are binary weighted, so at code 8 a leg of half the fins sets the current. Seed 3 draws 2.9 sigma between the code 16 leg and its replica.

## Fix
Resistors carry no mismatch, so the legs, their replicas, the input diode and the amplifier and buffer tails now sit on 100 mV of source degeneration (10 kΩ at 10 µA, scaled with each leg's current) with 32 times the fins at the same current ratios, in weak inversion at l=320n. The source and its replica are 4096 fins at l=320n over 500 Ω, which is as much degeneration as the top of the window leaves at ss. The replica amplifier's input pair went from 8 to 32 fins. A sensitivity run at tt, code 16, then put one sigma of the source pair at 0.66% of up against down, of the leg pair at 0.36% and of the replica amplifier under 0.15%, 0.76% in all.

The worst of the ten seeds over the window at code 16 is now 1.57% at tt, 1.44% at ss and 1.88% at ff (`signoff sim signoff/pll.toml pump`, schematic), seed 3 at every corner. Over 30 seeds at tt the worst is 2.08% at code 16, 2.32% at code 8 and 1.69% at code 31 (`make pump_seeds`), and at ss and -40 °C it is 1.55% on the ten seeds. The pump's supply power stayed at 0.06 to 0.07 mW (0.075 to 0.091 mW after the later dump buffer fix), and its nominal static phase error grew from 3.3 to 9.7 ps at ss. The larger drain capacitance of the wider devices on the nodes that the switches share is the likely cause, not yet confirmed by a run.
