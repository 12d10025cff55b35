# CDR frequency gain and the 20 dB cable

## What failed

To cut the wander of the frequency word W we lowered KI_SHIFT from 4 to 2. On the 20 dB cable the
training then slowed badly: seed 11 ended in adapt_timeout after 66,385 words with the CDR locked,
and seeds 7 and 23 settled after 23,524 and 36,524 words where they had taken 8,150 and 9,984. In
seed 11's adaptation alpha moved 137 times between codes 4 and 6 and never settled. With KI_SHIFT 4
it moved 11 times in 10,630 words and settled at 5.

## Cause

Near lock on this cable the detector's error is zero on most words (82 to 100% of them in the
traces), so the phase drifts across that dead zone at the speed of W and is pushed back only at its
edges. With the smaller gain W turns more slowly at each edge, and the phase spread at alpha 5 grew
from 3.2 to 4.5 steps rms. Alpha adapts on the second post-cursor, which depends on the sampling
phase, and with the wider spread it kept wandering instead of settling.

## Fix

KI_SHIFT is 3. All three 20 dB seeds lock, after 12,833, 7,873 and 11,183 words. With the rests
between the scan's edge tests the blind stretches are at most 48 words, so the drift that a wandering
W leaves in them is small at any of the three gains. The gain then matters mostly for the frequency
acquisition and its overshoot, traced from reset to 3,000 words after lock on the tt case (seed 7)
with the front end's frequency offset:

| KI_SHIFT | +200 ppm: W at the end, most negative W on the way | -200 ppm: W at the end, largest W on the way |
|---|---|---|
| 2 | -6,716, -8,864 | 6,698, 7,704 |
| 3 | -6,711, -10,896 | 6,700, 8,592 |
| 4 | -6,713, -13,792 | 6,711, 13,824 |

The ideal W for 200 ppm is 6,711. Every run locks with no bit error in 3,005 checked words, and the
lock point at either offset lies within 0.4 step of the one without an offset. With KI_SHIFT 4 the
overshoot passes the lock detector's frequency bound of 12,288. With KI_SHIFT 3 the logic bench's
ppm_plus and ppm_minus cases hold the lock for 100,000 words with no checker mismatch and end with
FREQ at -6,800 and 6,672.
