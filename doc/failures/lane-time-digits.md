# Lane time column printed too short

## What failed

At slow, the lane bench stopped with "time must rise strictly" after both lane runs had
finished with no errors, so CI printed no figure of the lane at all.

## Cause

The decks wrote their waveforms with seven digits after the point. At 173 ns that resolves 10 fs,
and ngspice takes many steps shorter than that: 7107 of the 19703 rows of the even run at slow
repeated the time of the row before. On a 62 ns piece at fast the steps under 0.1 ps all fell in the
first 70 ps after a rising edge of ckp, where 505 time points were rejected. The
energy integral rightly refuses a time axis that does not rise.

## Fix

The decks write fifteen digits after the point, which resolves steps far below the smallest
that ngspice takes. The integral still refuses a repeated time.
