# loop_tran: the band bracketed on the lower middle tap was not the band in use

## Seen
With `loop_tran` measuring only the two codes that bracket the channel 16 + 1/3, bracketed by a binary search on the lower middle tap alone, the bench run at ss (`build/h_looptran/ss`, schematic) took band 23 with the channel at `vctl` 0.349 V. The logic and the earlier full tables put it on band 22 at 0.384 V, near the window's centre, and the settling run took 252 ns to settle against 220 ns on band 22, closer to its 320 ns window.

## Cause
The lower middle tap sits 40 mV below the window's centre, so the two codes that bracket the channel there are one code higher than those that bracket it at the centre, and the band that holds it nearest the centre was never measured.

## Fix
The binary search brackets the channel on the mean of the two middle taps, as band search counts. The ss run then took band 22 at 0.384 V, settled at 220 ns and locked (`build/lead/lt_ss`, and the clean-clone CI run of 59d7187).
