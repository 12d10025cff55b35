# Fast corner stalls on the supply branch

## What failed

At the fast corner the clock-delay run stopped at 5.33 ns with "Timestep too small ... trouble with
node vdd#branch", on a clock edge. Gear integration stopped at the same point.

## Cause

The lane bench fed vdd from an ideal voltage source. At -40 C and 1.26 V the clock block's drivers
draw a current step on an edge that an ideal source must follow in zero time, and ngspice cut the
step to nothing on that branch.

## Fix

The bench supply has 0.2 ohm of source resistance and 100 pF of board decoupling, as a real
supply has. The energy is taken from the current of that source over the compared window.
