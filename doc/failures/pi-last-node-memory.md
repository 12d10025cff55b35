# PI: the last cell's node remembers the quadrant before

## What failed

With the scaled cells and the 1.75u shape driver the pi bench gave DNL 0.61 steps at slow (tt
0.12, fast 0.22), INL 0.57 and `code_spread_ps` 5.3. The short steps were the last of each
quadrant, 5.1 to 9.0 ps. On the way up code 15 placed ck 783.1 ps after ck0 and on the way down
793.7 ps; codes 31 and 47 differed by 9.7 and 10.4 ps in the same way. Codes held for two
periods were read at their second edge.

## Cause

The last cell had its own shaped node with a four-way phase select, which moves to a new input
at every quadrant change while the cell is in use. At slow the shaped nodes do not reach the rails
(0.19 to 0.97 V at code 0), so the node carries its old phase for more than two periods after the
switch. The even and odd nodes also switch at quadrant changes, but at a moment when no cell but
the last uses them, so they have settled by the time they carry weight.

## Fix

Putting the last cell on the even and odd nodes, with its own select from q0, removed the last
node but made matters worse. The even node then turns at the same register edge as the last cell
leaves it, and the bench found a 316 ps pulse at tt at the change from 48 to 47 and steps of 2.4
ps at slow with a spread of 8.1 ps. That version was dropped.

The circuit keeps the last node. The bench holds the first code of each quadrant for six periods
and reads the last edge of every hold, which the logic allows because it holds every code for a
clk150 period (eight periods of ck). DNL is then 0.14, 0.19 and 0.22 steps at tt, slow and fast,
INL 0.19, 0.35 and 0.53, and `code_spread_ps` at most 0.37. A CDR that moved the code on every
edge of ck would see the slow node's memory, so the hold is a limit on the logic as well.
