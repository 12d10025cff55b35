# SNDR bench started with the bias nodes unsettled

## What failed

The first SNDR deck took its operating point as the lane bench does, from a 3 ns `optran` in 10 ps
steps with `.ic` on the pad centre tap and the ladder taps. At slow (schematic) the run began with
the centre tap at 0.233 V and tap 4 at 0.123 V instead of 0.285 V. The even bank then read code 0
and the odd bank code 7 for the first 10 ns, and the codes were still drifting 15 ns into the run.

## Cause

`.ic` does not reach these nodes under `optran`. The transient operating point starts from zero, and
with `uic` the internal node of each cap_cmim starts at zero as well and pulls the node down at the
first step. The centre tap has 9.6 pF behind a divider of a few kohm, a time constant of about
37 ns, and the ladder taps are decoupled in the same way, so 3 ns leaves them far from their bias.

## Fix

The operating point comes from a 300 ns `optran` in 1 ns steps with the bench phases idle, which
costs about 30 s of CPU at slow. It leaves the centre tap and tap 4 within 1 mV of vdd/4, and the
`.ic` line is gone from the deck. The lane bench uses the same 3 ns start-up and may carry the
same drift into its first bits.
