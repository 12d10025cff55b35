# Alpha loop resting on a blind code

## What failed

With accumulator steps of 64 (tap) and 256 (alpha), training on the 14 dB tt case ended in
adapt_timeout: alpha reached code 5 after 2,278 words and stayed there for the remaining 63,000.
With steps of 32 and 128 it settled, but only after 29,076 words, because alpha sat at code 5 from
word 1,552 to word 26,110. Both runs are the logic bench's tt case on the model (logic_tt, fixed seed).

## Cause

Once calibration has trimmed the comparators, every one near the best alpha code falls on the same
side of the 2 LSB data level, so sign(e(n)) follows d(n) and the alpha update is the PRBS7
correlation of d(n) with d(n-2), 1/127 in size. At code 5 it is +1/127 with the tap at 0 and -1/127
with the tap at -1, and the tap dithers between the two, so the alpha accumulator hardly moves.
The untrimmed comparators of a first model study gave no such plateau.

## Fix

The tap step is 16 and the alpha step 128. With the faster tap the two signs no longer cancel, and
training settles after 2,235 / 4,099 / 1,768 words at tt / slow / fast (logic bench, model cases,
fixed seed), and after 4,612 / 6,290 / 2,229 words with another seed of the model's noise.
