# logic: a channel write during the band search left the old search running

## Seen
A new bench case at tt writes 13.5, waits 3000 reference cycles into the band search, and writes 19.0. The sequencer restarted, but it then ended in the fail state with `cal_fail` set, although bands 15 to 17 hold 19.0 with margin in the typical table.

## Cause
The sequencer started the band search and the trim with a one-cycle start pulse, and both blocks took a start only when idle. After the restart the old search was still counting, so the new start was ignored, and the old search finished with counts taken partly on the old channel word and partly on the new one. Neither of its bracketing codes held either channel, so it reported a failure. A write during the trim had the same hazard for the trim code.

## Fix
The band search and the trim now run on a level from the sequencer, high only in their own state, and start afresh each time it rises. A restart drops the level for the whole preset wait, which returns both blocks to idle with no result pending. The bench case now keeps a band that holds 19.0, and a write during the trim gives a trim that matches its own count difference.
