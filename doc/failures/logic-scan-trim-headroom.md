# Margin scan cut by the trim clamp

## What failed

At the fast corner (seed 7) the trained codes' lower edge needs the scan to raise even comparator 2
by four to six trim steps. With that comparator 60 mV below its threshold, calibration raised it by
12 steps, and the lift on top of its code ran into the clamp at 15 after 3 steps. Every lift from 4
to 16 steps then gave the same threshold, the edge read dirty throughout, and the scan scored the
trained codes 16 where the same case without the offset scores 28.

## Cause

The lift is the calibration code less the raise, clamped at +-15 steps, and the fine search did not
know how far each lifted comparator could move. A lift beyond the headroom tested a threshold that
the search had already tested and called the edge dirty.

## Fix

rx_dig gives the scan the least headroom in each direction over the comparators it lifts, from their
calibration codes, with the polarity inversion taken into account. The fine search then lifts no
further than that. A lift beyond the headroom counts as saturated rather than dirty, so an edge still
dirty at the last lift in reach scores one step beyond it, the most the clamp lets the search tell.
With the whole range in reach the search is as before. The large_cal_code case of the logic bench
now scores 28 with the offset and 28 without it; with the headroom taken as 15 it scores 16.

A saturated edge scores the best position that the tests in reach could not rule out, so it can
score above the edge it stands for. In large_cal_code the alpha-3 candidate, whose lower edge also
saturates, scored 28 and was kept where the training without the offset keeps alpha 4.
