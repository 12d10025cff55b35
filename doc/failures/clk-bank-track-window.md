# Clock: bank track window short at slow

## What failed

The architecture gives a bank about 410 ps to track at slow, and rx_th's settling budget (75 ps time constant, 0.3% error) assumes it. The bank track gate of rx_clk rises 588 ps after the sampling instant at slow, which leaves 244 ps before the next sample. At tt and fast the windows are 404 ps and 514 ps (`benches/blocks/clk_timing.sp`, track_bank).

## Cause

After the sample, each bank goes through its own sequence: the hold opens, the share is made, then the reset, then the track. Every step costs a pre-driver and a driver sized for the switch load, about 110 ps at slow, and the steps follow one another. The architecture's table puts the reset and the track start in the same slot as the share end. Even so, with a 140 ps share, a 130 ps reset and two gaps of one delay-line stage, the track starts about 590 ps after the sample at slow.

## Status

Not fixed. The gaps are already one stage (19 to 44 ps between 50% points), below the one-gate spacing that the plan asks for. A shorter share costs rx_th's share settling. A bank time constant of 75 ps leaves about 4% of the step untracked in 244 ps. The main hold does the same in 416 ps, so part of the error cancels in alpha. rx_th should measure realised alpha and gain with these phases at slow.
