# Divider bench: reset hold read the start-up state

## What failed

The first full runs of `benches/div.sp` printed reset_ok = 0 at tt and at slow. ck2 reached 0.81 V
(tt) and 1.18 V (slow) in the first reset hold, while every edge check passed.

## Cause

The hold window opened at 1.1 ns. The dividers start from the DC operating point, in which q can be
high, and they are cleared only on the first rising edge of ck at 1.02 ns, which reaches ck2 about
150 ps later at tt and 205 ps later at slow. The window caught that first falling edge.

## Fix

The first hold is read from 1.6 ns, half a cycle after the first rising edge, and the second from
one and a half cycles after rst_n falls. Both now run on to half a cycle before the first ck2 edge
after the release, so that a runt after a release is caught too. reset_ok is 1 at every corner,
with ck2 and ck4 below 0.2% of the supply in both holds.
