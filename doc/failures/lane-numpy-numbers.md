# Lane deck stopped on a numpy number

## What failed

The clean-clone CI run of commit b386872 ended SIGNOFF FAIL after 66 minutes. At tt the lane
bench finished its block measurements and then stopped at the first whole-lane deck with
"lane_even: ngspice failed (exit 1): Error on line 275", so no lane figure reached signoff.

## Cause

The model's search returns the sampling phase as a numpy float. The deck writer had just been
changed to write times with `repr` for full precision, and under numpy 2 the repr of a numpy
float is `np.float64(...)`, so the `.tran` line read `.tran 20p np.float64(...)`. The front-end
decks never met it, because their times come from Python floats; no test built a whole-lane deck
from the model's own choice.

## Fix

Every time and level that a lane deck writes goes through `sources.number`, which converts to a
Python float before `repr`. tests/test_lane.py builds the whole-lane deck from numpy scalars, as the
search returns them, and fails on any `np.` in it or on a `.tran` stop that does not parse.
