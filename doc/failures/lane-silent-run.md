# The lane bench gave no sign of progress

## What failed

`make lane` at tt printed nothing for 83 minutes, and nothing showed which of its runs was under way
or whether one had stalled.

## Cause

The bench wrote its figures to stdout only at the end, and lane.log only after the model's choice.
signoff reads stdout for figures, so progress cannot go there.

## Fix

The lane bench writes one line to stderr and to lane.log in its run folder as each step starts and
ends: every ngspice run with its length in UI and its CPU seconds, and every block figure as it is
read. stdout still carries only `name = number` lines.
