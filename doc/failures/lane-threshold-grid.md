# In-place thresholds were read on a 10 mV grid

## What failed

The threshold run swept 64 levels over +/-4 LSB shared between the two banks, at alpha code 0, so
each comparator's threshold was known to 10.2 mV, and the reported middle thresholds of -2.6 and
+2.6 mV were midpoints of that grid. The lane runs at the model's code, not at code 0.

## Cause

A sweep spends one sample on one level of one bank, so a fine grid over the whole span costs far
more than the bench can run. Each comparator's decision also shifts its next threshold, a decision
of 1 lowering it (see the comparator's decision memory), so one sweep direction reads one edge of a
band and not its middle.

## Fix

The bench searches each threshold at the lane's alpha code in a few short runs: a first run rising
through the span, then runs that place two or three levels inside every bracket still wider than
2 mV, so that its middle lies within 1 mV. Each probe follows a sample of another comparator or the
end of the span, so that its own previous decision is the one its edge needs. The bench can search
both edges, after a decision of 0 and after a 1, and take their middle. At 1.5 mV and two edges the
search still had every bracket open after two runs (138 UI, about 1,100 CPU s at tt), which does not
fit CI. Since the latch sources are shorted in reset the band is 0.25 mV at most at tt, slow and
fast, so the lane bench now searches the edge after a 0 alone. Each run's levels
are aimed from a fit of the shared node to the EMF of the sample and the one before it, stepped
from the nearest earlier sample.
