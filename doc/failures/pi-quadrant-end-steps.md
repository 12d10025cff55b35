# PI: short steps at each quadrant's end

## What failed

With sixteen equal cells and a 1.35u shape driver the pi bench gave DNL 0.48 steps at tt and 0.49
at fast, both just inside the 0.5 limit. In every quadrant the steps grew from about 11 ps at its
start to 15 to 17 ps in its middle and fell to 6.6 to 7.1 ps at its end. At slow the same circuit
was not monotonic (DNL 1.38, INL 2.16, steps from -5.0 to 23.1 ps), with the smallest and negative
steps again at the end of each quadrant.

## Cause

The mixed edge follows the weights on a curve, not a line. Near the ends of a quadrant the phase
with most of the weight sets the crossing nearly on its own, so a cell moved there shifts the edge
less than one in the middle. At slow the shaped nodes swung only from 0.28 to 0.94 V (code 0,
with a 1.5u driver), so the cells switched over a narrow part of each edge and the curve grew
steeper still.

## Fix

The cells are scaled by the measured steps. Cell j makes step j in quadrants 0 and 2 and step 14-j
in quadrants 1 and 3, so the pair j, 14-j is scaled by 13.02 ps over the mean of its two steps (tt
and fast), from 1.276 times the unit at the pair 0, 14 to 0.835 at the middle. The last cell makes
the last step of every quadrant and is 1.9 times the unit. That alone gave DNL 0.135 at tt and 0.10
at fast, and slow still had steps of -3.1 ps at the quadrants' ends (codes 0 to 17 only). The shape
driver then went from 1.35u and 3.2u to 1.75u and 4.2u, which lets the shaped nodes swing from
0.19 to 0.97 V at slow and keeps the shaped edge at fast at 224 ps or more. The whole sweep then
gave DNL 0.12, 0.22 and 0.61 steps at tt, fast and slow, monotonic at all three. The slow figure
came from the last cell's node (pi-last-node-memory).
