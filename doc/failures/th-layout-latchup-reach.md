# Slave switches beyond a substrate tie's reach

## Cause
Each 5 um finger of a main hold's slave switch runs away from its half's stack tie, and the far end of
the one above the stack lay 20.7 um from it, beyond the 20 um that the latch-up rule LU.b allows any
part of an N+ Activ. The kit's KLayout deck flags only an N+ Activ that no tie reaches at all, so the
DRC that signoff runs passed the layout.

## Fix
A 0.3 by 5 um substrate tie on vss stands beside each slave switch, joined to the stack's vss lines by
the head's Metal3 line, and `make layout` reads LU.b on every part of each N+ Activ
(`layout/latchup.py`): the worst part now lies 17.2 um from a tie, the far end of a bank switch. The
extraction gains 0.4 fF on each track node and no more than 0.1 fF elsewhere.
