# logic: band choice stepped back at a tie in the sweep

## Seen
In the band-edge sweep on the typical parameter file, the kept band went from 13 to 14 at N = 17.211 and back to 13 at 17.228, before settling on 14. Both bands held the channel with over 12 counts of margin at each end. The bench's check that the band never falls as N rises failed there.

## Cause
Near the point where two bands are equally far from their centres, the logic compares |low + high - 512| for the two codes, and each 256-cycle count is exact only to one edge, plus a fraction from the modulator's phase. Two counts together can be off by up to three, so the choice can flip within that tie region. At 17.228 the band kept was 1.5 counts further from its centre than band 14 (9.85 against 8.33, from the model's table at the tap voltages).

## Fix
The choice within a tie is harmless, since either band holds the channel with margin, so the logic is unchanged. The bench allows a step back to the next lower band only where the two are within three counts of a tie, and its nearer-centre check uses the same three counts. A step back outside that region, or to a band that does not hold the channel, still fails.
