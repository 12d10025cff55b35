# PI bench: the transient ran twice

## What failed

The first full pi bench took 234 CPU s at tt for a 113 ns run, and its log held two transients and
two sets of measurements. The first set printed `pi_mw = failed`, the second a number.

## Cause

In this deck ngspice in batch mode ran the `.tran` line on its own after the `.control` block, so
the `run` in that block made it run twice. The project's other decks that pair `.tran` with `run`
after an `optran` log one transient. The first pass could not form the power because `.save`
did not hold `i(vpi)`, and a measurement that fails still prints its name.

## Fix

The transient is started by a `tran` command inside `.control` and the deck has no `.tran` line,
so it runs once. The deck has no measurements at all: `benches/pi.py` reads the supply current from
the written waveforms and prints `pi_mw` with the other figures.
