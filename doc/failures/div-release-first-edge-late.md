# Divider: first edge after a reset release late at slow

## What failed

The reset was first retimed by two flops on the falling edge of ck, so that rst fell half a cycle
before the rising edge that starts the dividers. Once the edge windows of `benches/div.sp` began at
the first ck2 edge after each release, the first edge at slow came 55 ps (ck2) and 82 ps (ck4)
after ckp, against 9 and 10 ps on every later edge (schematic).

## Cause

At slow the half cycle held the second retiming flop (57 ps), the NAND that forms rst (120 ps), the
NOR in front of each divider (80 ps) and the master stage into the slave's gates (120 ps). The
master node had crossed half supply only 40 ps before ck rose, so the slave started from a node
still moving.

## Fix

Both retiming flops are clocked on the rising edge of ck, so rst moves just after a rising edge as
the dividers' own feedback does, and the master has the whole low phase. The bench releases reset
once between clock edges and once on a rising edge of ck. The first edge after each release now
lies within the spread of the later ones at every corner (at slow 9.0 ps for ck2 and 10.6 ps for
ck4), and ck2 starts 3.1 to 3.3 cycles after rst_n rises on a clock edge.
