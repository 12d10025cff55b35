# The lane bench's alpha run read the previous code

## What failed

The alpha run changed the code half a UI before each block of eight samples and read the block at
once. At the first transistor lane it reported in-place alpha 0.063 / 0.068 / 0.084 from code/8
(tt / slow / fast, even parity low), and its gains were divided by half the transmitter EMF.

## Cause

rx_clk retimes alpha through two captures at the other parity's samples, so that a bank tracks and
shares with one code. The even gain sample of each block was shared with the previous code, and the
even alpha read alpha_k (1 + alpha_k-1) / (1 + alpha_k). Half the EMF is not the pad voltage either,
because the termination legs are not exactly 50 ohm.

## Fix

Each code now starts three and a half UI before the first sample read under it, and the run fails
unless the share gates of the sample's parity (she or sho) pulse on exactly the code's bits between
the master opening and the comparator edge, for every sample read. Gains are referred to
v(padp) - v(padn) at the master opening.

In the lane bench's block runs at tt (schematic), the share gates matched the code at all 56 samples
read, the worst |alpha - code/8| was 0.0060 (odd parity, code 7), and the pads carried 0.517 V per
volt of EMF, so the half-EMF reference would have put every gain 3.4% high.
