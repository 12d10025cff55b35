# Divider: ckn fell late after its output stage was widened

## What failed

With ckn's output inverter widened to 3.2u and 4.7u and the PMOS of its copy of the slave stage at
1.3u, ckn fell 13.8 to 15.8 ps after ckp rose at tt and 18.0 to 20.3 ps at slow (`benches/div.sp`,
schematic). The parity flop in rx_clk takes both pins, so they must cross together.

## Cause

ckn's chain is ckp's scaled by 0.4, and its first inverter (0.6u and 0.9u) is the slow stage. A
wider output inverter loads that stage, and the wider PMOS in the copy adds junction load to the
node that times ckn's falling edge.

## Fix

The output inverter is back at 2.6u and 3.8u and the copy's PMOS at 0.9u. ckn now falls 0.4 to
2.8 ps after ckp rises at tt, and within 3.6 ps of it at slow and fast.
