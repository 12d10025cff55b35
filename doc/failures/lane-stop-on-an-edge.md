# Transient stalls on a clock edge at the stop time

## What failed

A clock-delay run ended with "Timestep too small; time = 10.333 ns, timestep = 0" on the supply
branch, at the very end of the run.

## Cause

The stop time was a whole number of UI after the first clock edge, so it fell on a PULSE
breakpoint of every bench phase. ngspice then cut the step to zero.

## Fix

Every lane bench run now stops a quarter of a UI away from any clock edge.
