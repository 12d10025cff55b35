# Return loss stopped short of 600 MHz

## Cause
The first rl bench swept `ac dec 40 10meg 600meg`. A decade sweep only lands on its own grid, so the last point was 566 MHz and the worst case at the band edge was never seen (25.1 dB reported against 24.7 dB at 600 MHz with the same load).

## Fix
The bench sweeps `ac lin 60 10meg 600meg`, which has a point at exactly 600 MHz. The worst return loss sits at that point at every corner.

A batch-mode `.meas ac ... max vdb(gam)` also failed here ("can't parse 'vd'", then no data saved), so the measurement is made in a `.control` block on a computed vector.
