# Alpha flop open on the falling edge

## What failed

The first lean alpha flop in rx_clk ran its master on last_other_buf and its complement, and its
slave on two copies delayed by one and two inverters. On the capture edge the master shut before
the slave opened, but on the falling edge the master opened at once while the slave stayed open
for two more inverter delays. A change of alpha in that window passed straight to alpha_track,
half a cycle early, and the bank could start a track with a code that its share had not taken.

## Cause

Delaying the slave's clock orders only one edge. The logic changes alpha at any phase of the
captures, so the window is met in operation.

## Fix

The six flops of a side run on two phases made by a NAND and a NOR, each waiting for the last gate of
the other phase to turn off (master_on low before slave_on rises, slave_off high before master_off
falls). Neither edge can now pass d to q. It costs eight transistors a side, and rx_clk holds 552
instances against 740 with the kit flops.
