# Short cable beyond the flash's full scale

## What failed

On the 3 m cable (twinax3m, 4.3 dB) the logic locks at alpha 0, tap 0, where the model's noise-free
margin is 199 mV, while its best is alpha 0, tap +1 with 237 mV.

## Cause

Every held sample on this cable lies 199 to 341 mV from zero, beyond the outer comparators at
+-3 LSB (about 120 mV). Every code is 0 or 7, so no comparator and no trim can see where the samples
lie, and the margin scan gives every candidate its top score of two clean pitches. The model's
margin counts distances that the ADC cannot measure.

## Fix

None in the logic. The case stays in the logic bench and is listed as a margin miss, because its
shortfall is over 10 mV. At alpha 0, tap 0 the logic locks with no error in the words checked after
lock.
