# Trained codes short of the widest eye

## What failed

On the model at tt the logic ended at alpha 4, tap -1 (noise-free margin 37 to 41 mV over three
seeds) where alpha 4, tap 0 keeps 74 mV, and at slow at alpha 3, tap -1, where the transistor lane kept
29.9 mV of least margin against 73.8 mV at alpha 4, tap 0. On the 20 dB cable training ended in
adapt_timeout at alpha 7.

## Cause

The sign-sign error compares the 3-bit code with a fixed level of 2 LSB. A residual first
post-cursor of 0.1 to 0.4 LSB moves no sample across that slicer, so the tap loop sees no gradient
between two codes and settles on whichever it happens to turn on, and above its best code the alpha
loop has none either.

## Fix

A margin scan after the loops (`rtl/rx_scan.sv`). It scores each neighbouring code by how far both DFE
thresholds can move, in comparator pitches and trim steps, before the PRBS checker sees a mismatch,
and keeps the best. On the committed cases the logic now ends at alpha 4, tap 0 at tt, slow and
fast, and at alpha 5, tap 0 on the 20 dB cable, which are the model's best codes.
