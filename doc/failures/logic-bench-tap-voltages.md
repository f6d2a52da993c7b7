# logic: the bench judged the trim at the table's points instead of the taps

## Seen
The first `logic` run on the typical parameter file failed the trim check on four grid channels. At 16 + 1/3 the logic counted a difference of 129 and chose trim 19, while the bench expected 127.0 and trim 20. At 17.75 it was 125 against 120.8.

## Cause
The oscillator table's four points were measured at 0.2993, 0.3589, 0.4384 and 0.4992 V, and the vset taps of the same run sit at 0.2998, 0.3589, 0.4402 and 0.4998 V. The logic counts at the taps, 81.3 mV apart, while the bench took the frequencies of the table's points, 79.4 mV apart, which is 2.4% less gain. The logic was right.

## Fix
The bench now interpolates the model's table at the model's tap voltages, as the model itself does, for the band margins and for the expected trim. Every grid channel then agrees within one count.
