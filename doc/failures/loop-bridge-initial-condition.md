# Settling run: out of memory at the start

## Seen
The first settling run with the divider as a stand-in stopped before its first time point at tt with `doAnalyses: out of memory`, and the bench read no waveform. The same deck with the ratio bits passing through kit buffers ran.

## Cause
With a stand-in divider the modulator's `dac_bridge` drives the ratio bits `n0` to `n4` itself. The deck still gave those nodes an `.ic` (and the modulator lines a `.nodeset`), and ngspice cannot hold a node that an XSPICE bridge drives at an initial value. Either line alone was enough to stop the run.

## Fix
When the divider is a stand-in, the ratio bits get neither an `.ic` nor a `.nodeset`. With a transistor divider the buffers stay, and so do both lines.
