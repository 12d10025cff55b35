# CDR and margin scan on the 5 m cable

## What failed

On the 5 m cable (twinax5m, 7.1 dB at 600 MHz) the logic locks at alpha 0, tap 0 with no bit error
on seeds 7, 11 and 23, but the CDR holds the phase at 0.769 to 0.776 UI from grid index 0, where the
model's widest margin at those codes lies at 0.578 to 0.590 UI. At the held phase the model's margin
is 61.5 to 65.8 mV against 141.9 to 143.2 mV at the best phase, and tap +1 would add 25.4 to 27.9 mV
at the held phase. Both shortfalls are over 10 mV, so all three seeds are margin misses, twice over.

## Cause

It is the 3 m cable's fault in a milder form. At the best phase every held sample lies at least
141 mV from zero, beyond the outer comparators at about 121 mV, so every code is 0 or 7 and every
Mueller-Muller term is zero there. The detector only sees the samples that fall inside the flash's
range, which happens away from the eye centre (at the held phase 21 to 23% of the samples are inside), and
the loop settles where those few terms balance. The margin scan then scores every candidate at its
top of two clean pitches, so it cannot prefer tap +1 or move the phase offset.

## Status

Open. The training locks with no error and at least 61 mV of margin, and the bench lists the three
cases as margin misses. A detector that can see beyond full scale, or a data level for the scan above
two pitches, would be needed to find the best phase on a cable this short.
