# Alpha running to its end stop on the 20 dB cable

## What failed

With the margin scan in place and the data level still fixed at 2 LSB, training on the committed
20 dB cable (twinax14m) at tt ended in adapt_timeout at alpha 7, tap 0, so the scan never ran. The
model's best there is alpha 5, tap 0 with 41.9 mV.

## Cause

On this cable the ones sit below 2 LSB from alpha 5 up. Every one then falls below the level, the
alpha update is the PRBS7 drift alone, and alpha runs up into its end stop, which the end-stop rule
rightly counts as out of reach.

## Fix

A third sign-sign loop moves the data level between 1 and 3 LSB on sign(e(n)) s(n), starting from
the LEVEL register at each adaptation, with an accumulator step of 8 so that it leads the tap and
alpha loops. Training on the 20 dB case then locks at alpha 5, tap 0 after 22,001 words, and the
14 dB cases still end at alpha 4, tap 0 at every corner.
