# Transistor run: the oscillator runs 36% above its table

## Seen
At tt the bench took band 12, preset 0.4038 V and 3.25 GHz/V from `vco.bands_near` at a 2 ps step, which puts the channel's 4.083 GHz inside band 12. In the ten-cycle transistor run, started from the settling run's `vctl` of 0.4040 V, the oscillator in `pll_core` ran at 5.56 GHz before the divider powered up (`transistor_start_frequency_error_pct = 36.2`). The divider counted every ratio right, but every feedback edge came early, the pump pulled `vctl` to 0.19 V and the run slipped. The same deck started from zero on every oscillator node, rather than from its operating point, also settled at 5.6 GHz within 10 ns, so the start is not the cause.

## Cause
Not found. The table and the transistor run use the same netlist in the same bench run, and both feed the oscillator from `bias` and load it with `cml2cmos` and a divider cell. They differ in the solver options (`rshunt=1e8 reltol=2e-3` against `klu abstol=1e-11`), in how `vctl` is held (a `vset` tap against the filter's initial charge) and in the band pins (1 kohm from sources against kit tie cells). The oscillator's leg bias `vb1` sits at 0.093 V at the operating point of `pll_core`.

## Fix
The transistor run no longer starts with `uic`. Its `.ic` values, from the operating points of the bias blocks, hold their nodes while ngspice finds the operating point of everything else, the devices' inner nodes included, and the run starts from there. In the clean-clone CI run at tt (band 12, `vctl` 0.404 V) the oscillator read 4.087 GHz before the divider powered up, against 4.083 GHz in the table.
