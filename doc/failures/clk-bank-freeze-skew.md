# Clock: bank units froze before their main hold

## What failed

In the first lane the track gates `tbe<k>` fell 1 to 21 ps before `tme` at slow
(`benches/blocks/clk_timing.sp`: tme_fall 136 ps, tbe2_fall 137 ps, tbe1_fall 119 ps, tbe0_fall
116 ps after the sampling instant). A unit that opens first leaves the main hold to take more of
the switches' signal-dependent charge, and the lane's alpha run read codes 5 to 7 about 1 to 1.5%
low.

## Cause

The bank gates came from their own NAND3 pre-drivers, fed by a second copy of the sample-start
NAND, while the main hold's gate came from its NAND4. The four paths had different loads at every
stage, so their delays differed and did not track over corners.

## Fix

Every bank gate is now a NOR2 whose first input is the main hold's own track pre-driver
(`track_n`), with its NMOS sized to its load in the same proportion as the main hold's inverter.
The hold and its units therefore freeze on one node's edge. The second input enables the bank
once its share is over, so the bank needs no reset and tracks in the main hold's window (see the
note on the bank track window). The track pre-driver carries the added gates with a 32u pull-up.

`benches/blocks/clk_timing.sp` now prints freeze_skew_even and freeze_skew_odd, the largest gap
between `tme` and any `tbe<k>` falling edge: 0.9 ps at tt, 0.8 ps at slow and 1.2 ps at fast, schematic.
