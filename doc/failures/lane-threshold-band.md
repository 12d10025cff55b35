# Lane bench: a threshold search that never closed at tt

## What failed

After rx_clk's share pulses were widened, the lane bench at tt stopped in its threshold search in two
clean-clone runs (commits 77811e7 and 28f8ff5): the edge of odd comparator 7 after a decision of 0
stayed open after nine runs, with a 0 at 121.95 mV and a 1 at 117.56 mV. The whole lane at tt was not
run in either.

## Cause

The decisions of that comparator overlap over a band of 4.4 mV. Replaying the search on the runs'
own tables showed that the held level alone does not set the decision: the samples that decided 0
above the band came from the first run, where the other parity's sample before them was about
+0.55 V of EMF, and the one that decided 1 below it followed one of -1.03 V. The other parity's
level couples into the held node while its comparators integrate, so the threshold moves with the
level history by a few mV at the top of the span. A bracket where both decisions occur cannot be
narrowed by another probe, so the search spent its spare runs on it and failed. Fitting the held
level's dependence on the sample before last (what the bank keeps) did not help, because the held
level was measured and was not the problem.

## Fix

An edge whose decisions overlap over a band no wider than BAND (6 mV, the widest gap expected
between the thresholds after a 0 and after a 1) is closed, and its threshold is the band's middle;
the bench logs each such band. A wider band still stays open and fails the bench. On the runs of
28f8ff5 the search then closes at tt after four runs with one band (4.39 mV), and gives the same
thresholds at slow and fast.
