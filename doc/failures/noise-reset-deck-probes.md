# loop_model: the noise bench's reset-pulse deck lost its probes

## What was seen
On the merged bias and pump, `loop_model` at tt stopped before any of its rows with `TypeError: static_deck() got an unexpected keyword argument 'extra'` in `noise.pump_on_time` (`BENCH_JOBS=2 signoff sim signoff/pll.toml loop_model --corner tt`, commit b6d938a). The other corners ran, because only tt measures the jitter.

## Cause
The pump bench's static deck took the settled check's replica and vbp columns in place of its `extra` probes. The noise bench passes the PFD's up and down outputs as `extra` and reads them as the deck's last two columns, and no test ran `pump_on_time`.

## Fix
`static_deck` takes `extra` again, and the noise bench asks for it without the replica columns, so its deck is the one it had before. Tests of `pump_on_time` write known pulses into the deck's own columns and read their mean width back, in both orders of width, and fail on a missing pulse or an empty run (commit 118f4f0). `loop_model` at tt then gave every row, with 8.87 ps of integrated jitter.
