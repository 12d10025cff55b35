# The threshold search with the logic's trims needed six runs

## What failed

At tt the logic trained to alpha 5 with a trim of +1 on seven comparators, so the lane bench searched
the thresholds in operation again at that code and trim. Two edges stayed wider than 2 mV after the
two planned runs, and the last one closed only in the sixth run, two short of the limit of the
search at the time (lane bench, tt, schematic).

## Cause

The search aims its probes through the alpha run's fit at the new code, which is good to a few mV,
and its starting brackets were widened by only 4 mV for the change of code. An edge whose first
bracket misses its threshold is then found by the short runs that follow, one side at a time.

## Fix

The search may take six short runs beyond the planned ones instead of four. It runs beside the two
lane runs, so the extra runs cost CPU time but no wall time.
