# Clock: interlock 250 ps late at slow

## What failed

The other main hold started tracking about 340 ps after the sampled hold and its bank units had opened, at slow. That left it about 360 ps to track before its own sample.

## Cause

The track gate of each main hold also waits for that hold's reset to end. That term came from a minimum-size sg13g2_nor2_1 of the reset and cal, whose two series PMOS drove the 16u gate of the track pre-driver. It rose about 250 ps after the reset fell.

## Fix

cal already holds the reset high, so the reset-ended term is just the inverse of the reset, taken from an inverter (sg13g2_inv_4). The interlock now takes 279 ps at slow from the last opening to the other hold's track (interlock_tmo in `benches/blocks/clk_timing.sp`), and the main hold tracks for 416 ps at slow before its sample.
