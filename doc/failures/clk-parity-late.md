# Clock: odd sample late at slow

## What failed

The parity of the next sample came from ck2 sampled on the falling edge of ckp by a kit flop (sg13g2_dfrbp_1). At slow the odd sample fell 47 ps later after its ckp edge than the even one, so the two parities no longer sampled one UI apart.

## Cause

The kit flop takes about 240 ps from clock to output at slow, and with its buffer and the gate that releases the sampling NAND the parity settled about 350 ps after ckp fell. That left the sampling gate's series stack still charging when the next ckp edge arrived half a cycle later.

## Fix

The parity flop is a master-slave C2MOS stage clocked directly by the complementary ckp and ckn pins, with no clock inverter of its own. The even and odd delays from ckp to the falling edge of smp now agree within 2 ps at every corner (`benches/blocks/clk_timing.sp`, tck2smp and tck2smp_odd).
