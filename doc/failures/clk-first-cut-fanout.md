# Clock: first cut too slow to open the bank track

## What failed

In the first rx_clk, built mostly from kit cells, the bank track gates never rose before the other parity's sample, even at tt. At slow the share gate of bit 2 did not reach half supply.

## Cause

The hold-state latch drove about 90 fF of pre-driver inputs, the delay-line taps fed 30 to 40 fF from sg13g2_inv_1 stages, and the sense gate on the switch gates drove two large NAND inputs through four series PMOS. Each stage ran at a fan-out of 8 to 10, with 50 to 90 ps per stage at tt and edges over 150 ps. A long-channel inverter later used to set the bank reset width also scaled about 1.5 times worse than the logic gates from tt to slow, and its slow edge held back the track start.

## Fix

- The delay line has its own lightly loaded copy of the latch.
- The line stages grow toward the taps that drive the pre-drivers.
- The pre-drivers are transistor-level gates, strong only on the edge that sets the timing.
- Hold terms come from a buffered copy of the latch.
- The reset width is one loaded inverter.
