# Divider bench: outputs on ckp's falling edge passed the edge checks

## What failed

The tests of `benches/div.sp` on an ideal divider counted no edge error when ckn ran in phase with
ckp, or when ck2 or ck4 moved with ckp's falling edge instead of its rising edge. Each run printed
failures = 0, and only the skew figures showed the fault (400 ps).

## Cause

Each edge window reached half a cycle either side of ckp's rising edge, and the checks asked only
for a crossing inside the window. At a duty of 48% ckp falls 400 ps after it rises, which is inside
the 417 ps half cycle, so a crossing on the falling edge was taken as the right one.

## Fix

ck2's and ck4's crossings and ckn's fall must now also lie within a quarter cycle of ckp's rising
edge, and an edge outside it counts as an edge error. The figures of the real rx_div at tt are
unchanged, and the edge errors stay at 0 at tt, slow and fast.
