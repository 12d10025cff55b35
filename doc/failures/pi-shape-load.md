# PI: the shaped phases moved with the number of cells on them

## What failed

In the first cut each shaped phase was set only by its stacked driver (0.6u NMOS, 1.5u PMOS) and
the inputs of the fifteen cells on it. At code 0, where every cell is enabled on the even node and
none on the odd node, the odd node rose in 217 ps (10 to 90%) at fast and the even node in 274 ps.
The odd edge was barely above the 208 ps quadrature spacing. At tt the even node never reached 10%
or 90% of the supply. The last cell's node, loaded by one cell and a gate dummy worth fourteen cell
inputs, crossed half supply 3.8 ps after the even node at tt and 6.9 ps before it at fast.

## Cause

An enabled cell's input devices see their drains pulled through the enable devices, so they load
the node more than a disabled cell's. The load of each shaped node then followed the code. A gate
dummy on the last node is a MOS capacitor with its channel tied to the rail, which does not track
the enabled and disabled cell inputs over the corners.

## Fix

Each shaped node carries a 60 fF MIM capacitor (6.3u by 6.3u), so the cell inputs are a smaller
part of its load, and a stacked driver of 1.75u NMOS and 4.2u PMOS (pi-quadrant-end-steps). The
shaped edges at code 0 are then 224 to 264 ps at fast and 338 to 367 ps at tt, and the even and odd
nodes still differ by about 10% there. A poly resistor in series with the MIM (1u wide rppd, 2 to
4.5u long, behind a 2.5u driver) gave no smaller spread over the corners (fast 230 to 268 ps
against tt 319 to 354 ps at 2u) and was dropped. The last cell's own node and its dummy were later
removed (pi-last-node-memory).
