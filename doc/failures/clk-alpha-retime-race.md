# Clock: alpha change raced the bank track start

## What failed

With alpha stepping from 7 to 2 during a share, `benches/blocks/clk_alpha.sp` showed the track gate tbe<2> rising and then decaying over about 200 ps while the master was open. In other runs a unit started tracking late. Either way, a bank unit could track with one code and be shared with another.

## Cause

A single register per bank was loaded at the end of the share. Its output changed about one flop delay after that edge, and the bank's track starts only two gate delays later. When the enable fell in the middle of a track, the pre-driver pulled it up through a 1u device. There is no safe instant for a single register, because a bank's track and its next share cover the whole 600 MHz cycle except its short reset.

## Fix

Each bit has two flops clocked at the other parity's sample, after this bank's share has ended. The first gates the bank's next track and the second feeds the share that follows it. Both are stable while the bank is in use, and a unit always tracks and shares with the same code. In `benches/blocks/clk_alpha.sp` the share under way ends at full width with code 7 at every corner. The bank then tracks and shares once more with code 7, and after that with code 2 only, with no partial pulse on any gate.

A bus change that straddles the capture edge can still be caught with mixed bits for one cycle. alpha should therefore change at a fixed phase of clk150, away from the captures about 50 ps after each sampling instant.
