# Margin scan lifting the wrong comparators with the polarity inverted

## What failed

With CONTROL bit 3 set on a swapped pair, training locked at alpha 4, tap 0 but the scan kept a score
of 16 where the same channel with the pair straight scores 30.

## Cause

With the polarity inverted the DFE decides on the mirrored code 7 - code, so its comparator k is the
physical comparator 8 - k, and raising its threshold lowers the physical one. The scan's trim overlay
still lifted comparator k upward, so its fine search moved two comparators that no decision used.

## Fix

Under inversion the overlay lifts comparator 8 - k and reverses the lift. The polarity case then scores
30 at alpha 4, tap 0, with the model's margin there, 70.1 mV, equal to its best, and the logic bench
records that margin for the polarity case as for the converging ones.
