# Pump static run lost its window points on a transient operating point

At ff, with the PFD redrawn at the 20 nm gate, `static_phase_error` read 33.9 ps against 16.2 ps before. Mismatch seed 1's static deck found no operating point by gmin or source stepping, so ngspice fell back to a transient from zero (optran). That path drops the `.ic` lines, so the three window points, each held on a 1 nF capacitor, started at 9 to 15 mV rather than 0.315, 0.42 and 0.525 V, and the static phase was read far outside the window. The old PFD took the same path on seed 1 and read 6.8 ps, which was also not a window figure.

Each window point is now driven by its own voltage source, with the filter and the preset capacitor removed from the point. Over a cycle the pump's charge moved the 1 nF preset by microvolts, so nothing else changes. A singular matrix met during the failed stepping is now forgiven when the transient operating point finishes, as it already was when a stepping method completed.

With the window points driven and the mismatch draws keyed to each device's name, the pump bench at ff gives a static phase of 11.8 ps on the worst seed (seed 2) and 7.19 ps without mismatch (schematic, pump bench at ff, commit ede758e).
