# PI: ck is high for 55% of the period

## What failed

Over the pi bench's sweep ck stays high for a median of 462 ps of the 833 ps period at tt, 475 ps
at slow and 428 ps at fast, and ckb for 387, 376 and 416 ps. The narrowest pulse of either leg is
the low half of ck: 354 ps (42% of the period) at tt, 388 ps at fast and 329 ps (39.5%) at slow,
below the 40% we aim for. A rising edge of ck and the falling edge of ckb beside it are
4 to 7 ps apart, so both legs carry the same error. The high time also moves with the code, from
446 to 478 ps at tt, so the falling edges do not follow the rising edges' curve exactly.

## Cause

Not yet found. Since both legs carry it, it comes before the split, from the mixing node and the
inverter that restores it: the stacked cells pull up and pull down with different strength, and the
shaped phases rise and fall at different rates (at code 0 at fast the even node falls in 264 ps and
rises in 246 ps).

## Fix

Open. The bench reads DNL and INL on the rising edges only. The next step is a sweep of the
restoring inverter's ratio (now 1.68u PMOS over 0.84u NMOS) against the median high time at the
three corners, and then a row on the falling edges' curve if rx_div uses both edges of ck.
