# Clock: share held on until the next sample

## What failed

In an early rx_clk the share phases she and sho stayed high from their start until the other parity's sample, about 800 ps, overlapping the bank reset and the whole comparator pulse.

## Cause

The share end was taken from a delay-line tap of the wrong polarity. The tap rose after the hold-state latch flipped instead of falling, so the share gate saw it as an enable rather than an end.

## Fix

A share end, reset end or pulse end is an inverted copy of the latch, so it comes from an odd-numbered inverter of the line, and a start comes from an even-numbered one. `benches/blocks/clk_timing.sp` prints the gap from the last share falling edge to the bank reset (share_reset) and to the comparator pulse (share_comp), and both go negative if a tap is taken the wrong way round.
