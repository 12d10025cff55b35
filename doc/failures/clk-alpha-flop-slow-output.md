# Clock: first lean alpha flop was slower than the kit flop

## What failed

The first sizing of the static alpha flop (size-1 output inverter, slave gate 0.42u, clock copies
from inverters of size 2, 1 and 1) took 204 to 307 ps from last_other_buf to alpha_track at tt
and up to 474 ps at slow_cold, in a two-flop testbench loaded by the real enable and share gates
(schematic). The kit flop took 203 to 205 ps in the same testbench at tt.

## Cause

A falling alpha_track waits for the slave's PMOS, which the third clock copy opens, and a size-1
inverter drives the 8u NMOS of the enable gate or the 14u NMOS of the share gate. Each clock copy
also drives six flops, so at size 1 it cost about 35 ps.

## Fix

The output inverter is size 2, the slave gate is 0.64u and 0.84u, and the clock copies come from
inverters of size 4, 2 and 2. The same testbench now gives 171 to 230 ps at tt and 126 to 167 ps
at fast. The code has about one UI to settle before a bank's next track, so this is ample.

The three clock copies were later replaced by the interlocked capture phases of the note on the
flop's falling edge, which close the master two gates after last_other_buf rises. The delays above
belong to the flop with clock copies; the flop in rx_clk now was checked by the latency of the shares
(clk_alpha and a deck stepping alpha, two captures at every corner run), not by a new delay figure.
