# Sweep passed a deck that measured nothing

## Cause
ngspice exits with status 0 when a `print` or `wrdata` names a vector that does not exist. It only writes "Warning from checkvalid: vector ... is not available", so the first version of `sizing/sweep.py`, which looked for lines starting with "error", would have written a table from a missing vector.

## Fix
The runner now fails on any log line that contains error, fatal, aborted, "not available", "no such vector", "timestep too small", "singular", "unable to find", "unknown subckt", "could not find" or "not found", and on a non-zero exit. `tests/test_sizing.py` feeds it a deck that prints a missing vector and one that calls an unknown subcircuit, and both must raise.
