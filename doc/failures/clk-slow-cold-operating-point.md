# Clock: no operating point at slow_cold

## What failed

`benches/blocks/clk_alpha.sp` at the slow_cold crossing (ss, 1.14 V, -40 C) stopped before the
transient. Dynamic gmin stepping, true gmin stepping and source stepping all failed, and the
transient operating point ended with "timestep too small". It failed the same way with the kit
alpha flops and with the lean alpha flop.

## Cause

The likely cause is that at -40 C on the slow models the off devices leak so little that nodes
held only by off switches and latches (the flops, the hold-state latch and the bank switches in
the loads) are nearly floating, and the stepping does not settle them.

## Fix

With `rshunt=1e12` (1 pA/V from every node to ground) in the simulation options, the operating
point converges and the bench runs. The kit flops and the lean flop then give the same share
widths within 0.1 ps and the same latency at slow_cold (schematic). The option is set in a
scratch configuration for this crossing only, and the project's configuration is unchanged.
