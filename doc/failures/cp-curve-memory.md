# cp: pump gain hangs on the previous cycle

## What was seen
At tt without a mismatch draw, the curve of charge against phase offset at mid window rose at 37.2 µA near zero offset against a pump current of 39.1 µA, at 35.8 µA between +300 and +500 ps and at 42.0 µA between −500 and −300 ps, although the current inside a long up pulse settled at 38.5 µA. The start of a pulse carried 0.1 fC less after a 450 ps up pulse than after a 400 ps one, so each cycle's charge depended on the one before. With the first pump the curve had been straight to within 1% at ss.

## Cause
The curve steps its offset by 50 ps each cycle, so a memory of the last pulse shows up as a gain error that differs with the sign of the offset. The dump buffer had a 10 µA tail. Through a long pulse the pump's whole current on the other side runs into or out of the dump node, which the buffer could refill or drain at only 10 µA, and the node was still recovering when the next cycle began. A larger tail removed the memory, as below. In the loop this would act as a nonlinearity that moves with the modulator's phase swing.

## Fix
The buffer's tail is 40 µA, with 16-fin loads. With that alone the gains came to 38.8, 37.8 and 39.3 µA, but the static charge at the window's low end rose from 0.236 to 0.310 fC, so the input pair went from 8 to 32 fins, which brought it back to 0.239 fC and left the gains at 39.0 µA near zero, 38.3 µA at +400 ps and 38.6 µA at −400 ps (hand runs of the bench's curve and static decks at tt). An 80 µA tail gained only 0.2 µA more and raised the static charge again. The pump's supply current rose by 26 µA.
