# bias: tens of nanoseconds to settle after a start from initial conditions

## Seen
The transistor run of `loop_tran` at tt read the oscillator at 5.56 GHz in band 12 against 4.08 GHz in the `vco` bench's table, 36% high. The `vco` bench deck reproduces it at tt, band 12, tap 1 (0.359 V) when it starts with `uic` and an `.ic` on every node from its own operating point, as the loop run does: the oscillator reads 3.43 GHz at 0.5 ns, 5.38 GHz at 5.5 ns, and then falls slowly, 4.53 GHz at 33 ns and still falling, against 3.94 GHz from the operating point and the bench's kick. In that run the `bias` input node `iref` averages 0.516 V over the first 0.5 ns, against 0.437 V at the operating point given to it, and is still at 0.477 V after 20 ns; `pgate` sits at 0.22 to 0.23 V against 0.271 V at the operating point, and `ivco` at 0.43 to 0.44 V against 0.392 V. The bench's solver options against the loop run's (`klu abstol=1e-11`, no `rshunt`) move the frequency by 0.1%, and neither a late power-up of the divider cell nor a 2 mA, 40 ps kick on `outp` moves it off 3.94 GHz.

## Cause
The `bias` input mirror was made large for matching: `Nin` and `Nturn` are 64 and 640 fins at 4 um, several picofarads of gate on `iref`, which only the 10 uA input current and about 0.1 mS of `Nin` can move. With `uic` the devices' internal nodes start at zero, the charge on that gate is far from its operating point, and it relaxes with a time constant of tens of nanoseconds. The oscillator's frequency follows its bias current, so it follows that relaxation.

## Fix
The transistor run no longer starts with `uic`. Its `.ic` values, from the operating points of the bias blocks, hold their nodes while ngspice finds the operating point of everything else, the devices' inner nodes included, and the run starts from there. In the clean-clone CI run at tt (band 12, `vctl` 0.404 V) the oscillator read 4.087 GHz before the divider powered up, against 4.083 GHz in the table. A power-up from zero supplies (a 20 ns ramp, the `vco` bench deck at tt, band 12, `vctl` held at 0.404 V) settles to 4.086 GHz after about 200 ns, so the slow settling is a property of the large input mirror and not a second state of the oscillator. The circuit keeps the mirror for its matching.
