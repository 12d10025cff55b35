# rx_enc: binary-search encoder too slow at the slow corner

## Cause

The first rx_enc found the code by binary search on the bubble-corrected
thermometer: b2 was m4, b1 a mux2 of m2 and m6 steered by m4, and b0 a mux4 of
the odd taps steered by b1 and m4, followed by the calibration mux2. The path
from a tap through the majority gate, both select inputs and the output mux
was about ten inverting stages. In enc_codes the outputs settled up to 778 ps
after the last tap moved at slow, while the demux samples an even code only
about 0.9 ns after the comparator pulse ends.

## Fix

b1 and b0 are now sum-of-products terms of the corrected taps and their
inverses, one o21ai for b1 and nand2 into nand4 for b0. The worst settling in
enc_codes dropped to about 620 ps at slow (440 ps at tt), and every vector
meets the 0.7 ns deadline that the testbench checks at all three corners.
