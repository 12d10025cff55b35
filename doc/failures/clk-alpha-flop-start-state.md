# Clock: alpha flop start-up code moved the first measured share

## What failed

After the kit flops in the alpha retiming were replaced by the lean static flop,
`benches/blocks/clk_timing.sp` at slow showed the even shares `she<k>` rising about 5 ps later and
falling 4 to 5 ps earlier than before, so share_window fell from 142.8 to 133.5 ps (schematic).
The odd shares and every phase at tt and fast moved by less than 0.4 ps.

## Cause

The alpha flops have no reset, so the operating point sets their start-up code, and with the new
flop it also came out with the hold-state latch the other way round. The even side's code then
reached its share flops one capture later, at about 5.8 ns, and the even share measured at
t_even was the first one with code 7. Its switches and bank loads had not been driven before, and
that history moved its edges. In steady state the flop changes nothing: with the same deck
measured four UI later, the largest phase move against the kit flops is 0.47 ps at slow and
0.34 ps at tt (schematic).

## Fix

The bench now measures from t_even = t_first + 10 UI instead of 6 UI, so that each side has had
at least three captures and the shares before t_even already carry the code.

Every bench that relies on the code from time zero has the same exposure, because the first
shares after start-up can still carry the start-up code.
