# Divider: ck2 rose late and fell early against ckp

## What failed

In the first sizing the slave stage of the divider flops had a 2.2u PMOS stack against a 1.5u NMOS
stack, and ckp's output inverter was 6.5u and 9.5u. At tt, with the loads of rx_clk and rx_demux,
ck2 rose 13.9 ps after ckp and fell 12.9 to 16.3 ps before it, and ck4 rose 18.5 ps after it
(`benches/div.sp`, schematic).

## Cause

q rises through the slave's PMOS stack and falls through its NMOS stack, and the PMOS stack was the
weaker of the two, so ck2 and ck4 rose about 27 ps later than they fell. ckp's copy of the slave
stage rises through the same PMOS stack, but its output chain carries other loads, so no ckp delay
could sit within 13 ps of both edges.

## Fix

The slave PMOS is 3.2u in the flops and in the copies, which brings the rising and falling edges of
ck2 and ck4 within about 5 ps of each other. ckp then led both, and we raised its output inverter
to 8u and 11.7u. Note that a smaller output inverter (5u and 4.3u) made ckp earlier, not later,
because the inverter before it was the slow stage. ck2 and ck4 now lie 4.7 ps before to 7.4 ps
after ckp at tt, and within 10.6 ps of it at slow and fast.
