# Numerical gm/ID read 1.5% high in weak inversion

## Cause
The cross-check of the model's gm took the central difference of ID on the 10 mV grid. For an exponential with a slope factor of 1.3 the difference overstates the slope by sinh(x)/x, about 1.5% at that step, and the weak-inversion test caught it.

## Fix
gm/ID is now the central difference of ln(ID), which is exact for an exponential on a uniform grid and within 0.5% of 2/Vov for a square law at 0.1 V of overdrive.
