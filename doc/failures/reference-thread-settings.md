# Solver comparison pieces shared one setting

## What failed

The first run of the solver comparison at slow, four pieces at once, gave a worst difference of 0.00 mV
for every candidate against the reference, and about the same CPU time a UI for a 2 ps and a 20 ps
step.

## Cause

Each piece put its settings in force by replacing spice.run for the whole process while it ran. With
pieces in threads side by side, the last piece to start set the step and options of every deck, and a
piece that ended restored another piece's replacement. The tt and fast comparison ran two pieces at a
time with the same code; its pieces gave clearly different CPU times for different steps, but which
settings each deck ran with was not recorded, so that comparison is not proven free of the fault.

## Fix

spice.run is replaced once while any piece runs, and each deck takes the settings of its own thread.
A unit test runs two pieces in threads, each entering before the other calls, and fails on the old
code. The slow comparison was run again with the fix.
