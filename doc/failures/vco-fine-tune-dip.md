# vco: frequency fell at the low end of the control window

## Seen
With all of the V-to-I current fed to the second cross-coupled pair (16 fins), the frequency dropped by about 2% from vctl 0.30 V to 0.36 V before it rose. The local gain on that first tap interval was negative (-0.75 of the average), which would give the loop the wrong sign there.

## Cause
The second pair adds negative conductance as its current grows. That raises the swing, and this oscillator's frequency falls as its swing grows, faster at first than the added follower bias raises it.

## Fix
The tuning current now reaches the outputs mainly through two plain sinks (N7, N8), and the second pair is cut to 2 fins. The frequency rises with vctl over the whole window in every band.
