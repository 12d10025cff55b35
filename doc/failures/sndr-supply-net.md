# SNDR bench ran the front end unpowered

## What failed

The first SNDR run at slow (schematic) printed no decision at all: every node inside rx_fe sat
within 0.3 V of ground, the clock block never produced `smp`, and the bench supply carried no
current, although the top-level supply net was at 1.14 V.

## Cause

The bench named its supply net `vdd`, the same as the corner's supply parameter, and passed it to
rx_fe. In the deck that signoff assembles, ngspice expanded that port as the node `{vdd}` on every
device inside the front end, a node that nothing drives. A small deck with the same names did not
show it, so the trigger is not pinned down.

## Fix

The bench's supply net is `vdd_rx`. Every device of the front end then connects to it, and the
supply carries about 0.2 mA at the operating point.
