# Clock: no operating point after two stages were added to the delay line

## What failed

With sg13g2_inv_2 followed by sg13g2_inv_4 between d2 and the share-end tap, the clk_timing bench at
fast found no operating point: dynamic and true gmin stepping, source stepping and the transient
operating point all failed, where the line without them converged at once.

## Cause

Not found. The stages add no loop and no inversion to any loop of rx_clk, and the wire loads take no
part in the DC solution (the line with the loads and without the two stages converged). The
operating point of rx_clk was already fragile at ss, 1.14 V and -40 C (clk-slow-cold-operating-point).

## Fix

The same two stages in the other order of strength converged, and so does the pair of inv_4 that
was kept. Each change of rx_clk is run at every corner of both configurations before it stays.
