# A threshold edge never closed at the end of the search span

## What failed

In the clean-clone CI run of commit 5f0a2a3 the lane bench at tt stopped after the block
measurements with "trim_steps: thresholds not within 4 mV after 8 runs: e1 after 0: -178.35 to
-174.99 mV". The trim-step run puts twelve steps of trim on every comparator, which moves the outer
even comparator's threshold from about -120 mV to about -176 mV. The fast corner's trim-step run
also had one edge open after six runs at that moment. Slow closed every edge and went on to the lane.

## Cause

Each pass of probes for an edge after a decision of 0 starts with a sample at the bottom of the
search span, -0.18 V, so that the probe that follows sees its comparator's previous decision at 0.
With the threshold only 2 to 5 mV above the span's end, the aimed end sample did not land clearly
below it, the probe after it did not count for that edge, and the bracket kept one side open
whatever the number of runs.

## Fix

The span is 0.21 V either side of zero, about 35 mV beyond the outer thresholds of the trim-step
run at tt and fast. The block measurements at tt on commit 2c5b677 (`lane.py blocks` through
`signoff sim`) then closed every trim-step edge in four runs and every threshold in four.
