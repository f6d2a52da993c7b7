# logic: the model cannot lose lock by drift

## Seen
The loss-of-lock case at 16 + 1/3 moved the locked loop's oscillator with the model's `freq_scale` knob. Steps of 0.85 to 1.3 never took the phase count past ±4, so lock was never lost and calibration never restarted. A step of 0.8 drove `vctl` to 0.718 V and the model stopped with its rail assertion. This was on the development table (band step about 1.5%, gain about 3.3 GHz/V).

## Cause
The tri-state PFD pulls the loop back in before it slips more than a few cycles, so a sudden step is followed without a loss of lock. A drift that really leaves the band's reach pins `vctl` at a rail, and the model stops there instead of holding `vctl` at the rail as the pump would.

## Fix
The bench holds the model's pump off (its `hold` input) while the oscillator moves by 0.93, which leaves the loop unable to follow as a railed pump would, and lets the pump run again once the sequencer has restarted. The logic then loses lock, calibrates again and locks in another band. A model that clamps `vctl` at the rails would let the case run on drift alone.
