# Clock: bank track window short at slow

## What failed

The architecture gave a bank about 410 ps to track at slow. In the first rx_clk the bank track gate
rose 588 ps after the sampling instant at slow, which left 244 ps before the next sample, against
416 ps for the main hold (`benches/blocks/clk_timing.sp`, track_bank and track_main). With a bank
time constant of 72 to 76 ps that is 3.3 time constants, and six would have needed switches so wide
that C_P and the held common-mode drop could not be kept.

## Cause

After the sample each bank went through its own sequence: the hold opens, the share is made, then
the reset, then the track. Every step costs a pre-driver and a driver sized for the switch load,
about 110 ps at slow, and the steps follow one another.

## Fix

The bank reset is gone (the `rbe` and `rbo` phases and the slice reset switches). A bank now tracks
from the end of its own share, enabled one delay-line stage after the share ends, and its gate
follows the main hold's track pre-driver, so the bank and the main hold start and stop together
within that window. What is left in a bank from its share, about 0.4% of the shared value after
five time constants, is memory of the sample before last, and the th bench keeps its pulses five
samples apart so that it reads none of it.

In `benches/blocks/clk_timing.sp` (schematic) the bank now tracks for 466 / 336 / 557 ps at tt /
slow / fast, the main hold for 497 / 379 / 580 ps. The bank start still waits on its enable at slow, 108 ps
after the last share gate has fallen (share_track), which is the margin that keeps a bank from
tracking while it is still across the other main hold.
