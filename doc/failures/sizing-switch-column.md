# Switch table gave the 10 um resistance ten times too high

## Cause
The first switch tables carried a `ron_10u_ohm` column computed as R times 10 instead of R, so it repeated `ron_ohm_um`. The `ron_ohm_um` column was right throughout.

## Fix
The column is now `ron_w10u_ohm`, the resistance of the w=10u, l=0.13u device itself (108 ohm at a 0.30 V source at tt). Tables read before the fix should be taken from `ron_ohm_um` divided by the width.
