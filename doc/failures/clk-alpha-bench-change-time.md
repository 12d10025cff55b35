# Alpha change bench landed on a capture

## What failed

With the alpha flops on two non-overlapping phases, benches/blocks/clk_alpha.sp at tt and slow no
longer found the odd share two UI after the change with code 7 (sho2_next_width gave no value), while
at fast it did. The share that was on during the change still ended with code 7, and every share
after it followed code 2 (schematic).

## Cause

The bench changed alpha 1.4 ps after the even share started at tt (0.25 ps at fast). The new flop
closes its master two gates after last_other_buf rises, later than the kit flop did, so a change that
close to the share start now falls before the capture and reaches the odd shares one capture earlier
than the bench expects. Both outcomes keep every unit tracking and sharing with one code; only the
bench's expectation depended on which side of the capture the change fell.

## Fix

The change moves to the middle of the share: 330 ps after t_even at tt, 445 ps at slow and 240 ps at
fast (supply 1.2, 1.14 and 1.26 V). It then lands 51, 75 and 25 ps after the share starts and 15, 37 and
9 ps before the late bit's end, and the odd shares keep code 7 once more at all three corners.
