# Code 1 short of alpha by the share

## Cause
With 2u share switches a single slice of about 49 fF settles into the main hold with a time constant near 33 ps at slow, and the share window is 150 ps between 50% points. Code 1 came out at 0.1165 at slow in `benches/th.sp`, while code 7, whose seven slices share in parallel, lost far less. The loss looked like an offset on alpha rather than a slope, so the unit size could not take it up.

## Fix
Share switches are 3u per slice, which gives about 24 ps for one slice at slow. Code 1 now lies within 0.002 of 0.125 at every corner. The drains face the main hold, where the junction is smallest, since these seven drains are a large part of C_P.
