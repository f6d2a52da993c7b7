# bias: stacked gates short of saturation at ss

## Seen
The design review asks for every stacked device of `bias` to be saturated at ss (0.665 V, 125 °C). In the cascoded design, at the operating point of the bench's own deck (`bias_currents.deck`, schematic, commit 9742bc0), most lower gates and the reference's cascode sit under the model's own `vdssat`:

| Device | Vds (mV) | vdssat (mV) | Margin (mV) |
|---|---|---|---|
| `Nin` | 61 | 86 | −25 |
| `Nintop` (diode) | 71 | 85 | −14 |
| `Nturn` | 57 | 86 | −29 |
| `Nturntop` | 127 | 85 | +42 |
| `Npref` | 82 | 103 | −21 |
| `Nprefcas` | 32 | 102 | −70 |
| `Nvco` | 76 | 103 | −27 |
| `Nvcocas` | 56 | 104 | −48 |
| `Ncp` | 88 | 103 | −14 |
| `Ncpcas` | 255 | 102 | +153 |
| `Nvset` | 85 | 103 | −17 |
| `Nvsetcas` | 157 | 102 | +55 |

The `iref` input sits at 0.305 V, 360 mV under the supply. The copies still match, because each lower gate sees the same drain voltage as its reference's, and the copy errors stay within ±5% (see the failure note on the copy error).

## Cause
At 125 °C the model puts `vdssat` of a 20 nm gate at 0.10 V (PMOS) or 0.085 V (NMOS) even in deep weak inversion, about three times kT/q, and it grows with the gate drive (0.14 V at 0.2 V of source-gate voltage). Two things follow. In a cascoded diode the lower gate's source-gate voltage must cover both drain voltages, which needs at least 0.2 V, while the mirrors run at 0.11 to 0.13 V there, and no density gives enough gate drive to cover two `vdssat` that grow with it. Under `ivco` the stack has 0.665 − 0.423 = 0.24 V, since the oscillator's `Nref` sits at 0.423 V at ss, so two saturated gates leave no room for degeneration, which the matching needs.

Three other arrangements were tried in short operating-point decks and failed elsewhere:

- A resistor-shifted NMOS cascode on `Nin` and `Nturn` left the turn-around's cascode with 7 mV at ss cold, because that branch then carries both sides' degeneration and two stacks.
- Upper gates 16 times wider than the lower ones, on the PMOS reference as well, ran the diode-connected upper gates at 24 mV (PMOS) and 70 mV (NMOS) at ss, and the copies came out +7.7 to +8.8% at ff hot.
- Lower current densities for matching (256 fins on `Nin`, 2,560 on the PMOS reference) brought every gate under 0.1 V at ff hot and the copies to +6.2 to +7.6% there.

## Fix
Open. The design keeps the lower gates at matched drain voltages rather than saturated ones and meets the copy accuracy on that. Saturating both gates of every stack at ss needs either a lower `Nref` voltage on the oscillator side or a cascode bias made apart from the diode, at the price of further devices in every deck that holds `bias`.
