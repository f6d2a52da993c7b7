# Transistor loop run: a runt pulse taken for the divider's first edge

## Seen
At tt, on the channel 16 + 1/3 in band 12, the ten-cycle transistor run held the pump up for 1.9 ns after the divider powered up and lifted `vctl` from 0.403 V to 0.482 V before the first pair. The loop's own error at the first pair was -136 ps against the 27 ps asked, the counted ratios matched the modulator's sequence only from the second counted period, and the bench stopped with "the pairs fall outside the modulator's sequence" (clean-clone CI run of the previous commit, and a transistor run alone on the same start).

## Cause
As it powers up, the transistor divider gives a runt pulse of about 25 ps that peaks at 0.46 V. The bench took its crossing of half the supply as the power-up edge and put the early reference pulse against it, but the PFD does not take a runt, so the reference pulse alone drove the pump until the next full edge. That next edge then starts a period at the reset ratio, because the transistor divider samples its ratio before the edge that starts a period; the placement assumed the stand-in divider's order, in which the next edge starts the modulator's second ratio.

## Fix
The probes take only full edges (`waves.full_edges`: the pulse must reach 90% of the supply), so the early reference pulse meets the divider's first full edge. The first pair's modulator phase is the sequence's second value for the stand-in divider and its first for the transistor divider, and the response matches the counted ratios from the second period and reaches back one period at the reset ratio where it must. With the placement fixed, and the runt still taken as the first edge, the loop's own error at the first pair was 27.5 ps against 26.6 ps asked (transistor run alone at tt).

## Still open
With the runt left out (transistor run alone at tt, band 12, trim 19, started from the settling run's levels), `vctl` stayed within 0.393 to 0.423 V, the first pair's own error was 27.5 ps against 26.6 ps asked, the last was 10.0 ps, the counts matched the sequence and the net correction had the right sign. The pump's answer still failed the per-cycle sign test in 3 of 10 cycles: the net charge into the filter was -1.3, -4.4 and -2.6 fC for raw errors of +109, +42 and +14 ps. A straight line through the ten cycles gives 94 uA a second of phase error, twice the 47.5 uA of trim 19, and zero charge at +60 ps, so some charge that is not the pump's answer to the phase error enters the filter while the run settles from its start. Its source was the pump's bias input, started at the supply by the `.ic` lines; the note on the pump's bias input gives the cause and the fix, after which the same run found no cycle of the wrong sign.

## Later, at ss
Once the transistor run's start was retuned onto the channel (ss, band and trim of the bench, `vctl` moved by -3.7 mV to 0.3801 V), the divider's power-up gave a runt that peaked at 0.504 V, 76% of the supply, and the PFD took it: the pump held down for 2 ns and `vctl` fell from 0.380 V to 0.323 V before the first pair, so the run started 113 ps off against the 30 ps asked. The probes had left the runt out because it did not reach 90% of the supply. So the pulse's shape cannot tell which edge the PFD takes. The probe that holds the reference back now takes as the power-up edge the first rising crossing of half the supply after which the pump pulls `vctl` down (by 1 mV within 200 ps), and the later edges are full pulses after it. Unit tests cover a runt that is taken, a runt that is not, a `vctl` that stays or rises, and a garbled record.
