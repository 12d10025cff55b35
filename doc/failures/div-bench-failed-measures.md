# Divider bench: measures past the end of the run

## What failed

The first edge checks looked for the second crossing of ck2 and ck4 after the start of each edge
window with cross=2. Near the end of a run there was no such crossing, and ngspice printed a failed
measure for t4b on the last edges, which voids the run under signoff.

## Cause

A failed measure is not an absent edge, so the check read the right answer from a measure that
ngspice reports as an error. ck4 crosses only every two cycles, and the run stopped less than two
cycles after the last edge checked.

## Fix

Each second crossing is searched from 1 ps after the first one, and every run now stops at least
three and a half cycles after the last edge that it checks, which covers two ck4 half periods. The
step run checks 36 edges, its steps were moved one cycle earlier and its source runs 46 cycles. The
log holds no error at any corner.
