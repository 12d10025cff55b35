# Clock: bank track window short at slow after the full share pulses

## What failed

A bank has no reset and tracks from the end of its own share, so whatever it does not track away
before its next sample is memory of the sample before last. After the share end moved two stages
later for full share pulses and rx_clk took its estimated wire loads, the clk_timing bench gave the
bank 247 ps to track at slow (219 ps with the wiring raised by half), against 307 ps before. With a
bank time constant of 72 to 76 ps that left several per cent of the shared value in the bank. The th
bench keeps its pulses five samples apart and reads none of it, but the lane bench's in-place alpha
run, whose pad steps are three samples apart, read code 7 at 0.919 (even) and 0.944 (odd) at slow.

## Cause

At slow, with the wiring as estimated, the even sample's events fall as follows after the master
opens (clk_timing bench, 50 % crossings):

| Event | Time |
|---|---|
| tme falls | 143 ps |
| she<2> rises | 256 ps |
| share_end_n (d3) falls | 351 ps |
| share_done (d4) rises | 421 ps |
| she<2> falls | 507 ps |
| bank_off<2> falls | 458 ps |
| tbo<2>, tbo<0> rise | 576, 586 ps |
| next odd sample | 833 ps |

The share gate needs its width for four share time constants, so its end is fixed by its start. The
bank track gate then crosses half swing 69 ps after the share gate and 118 ps after its enable
(bank_off) has fallen. Its rising edge comes through two PMOS in series, one on bank_off and one on
the other hold's track pre-driver, and took 143 to 185 ps from 10 to 90 % at slow against 50 to
60 ps for the falling (freeze) edge. The bank's switches are therefore fully on well after the 50 % crossing, and
the real window is shorter than the figure.

## Attempts

1. The enable-side PMOS of each bank track gate doubled (40u, 24u, 20u for bits 2, 1 and 0), the
   pre-driver-side PMOS and everything on the shared pre-driver unchanged. The bank gained 17 ps at
   slow (264 ps, 238 ps with the wiring raised by half) and its rising edge shortened to 115 and
   146 ps. A first form of this also widened the pre-driver-side PMOS by half and the enable gate's
   NMOS from 8u to 12u: it gained 4 ps more, but the main hold's track started 12 ps later, and the
   heavier share_done moved the main hold reset so late that with the wiring raised by half its
   pulse no longer reached 90 % of the supply and the bench's reset edges found nothing.
2. On top of 1, the share NAND's NMOS stack widened (9u to 15u, 14u to 24u) to start the share
   earlier, with the first line stage raised from sg13g2_inv_1 to sg13g2_inv_2 to end it earlier by
   the same amount. The share started only 2 ps earlier, because the stack waits on the slow edges of
   the track pre-driver and the hold-state latch rather than on its own strength, while the line ran
   faster and the wider stack loaded d3. The comparator pulse then started 3 ps after the share end
   (share_comp, the interlock's least margin) and the bank lost 10 ps. Withdrawn.
3. On top of 1, the two PMOS of each bank track gate swapped, so that the pre-driver's PMOS sits at
   the supply and precharges the middle node before the enable arrives. The bank lost 20 ps against
   attempt 1, and at the freeze the driver's NMOS had to discharge the middle node as well, which
   doubled the freeze skew between the main hold and its units at slow (11 to 23 ps). Withdrawn.

## Fix

Attempt 1 is kept. The clk_timing bench (schematic, rx_th extracted, wiring as estimated and raised
by half) and the th bench give, before and after:

| Figure | tt | slow | fast |
|---|---|---|---|
| Bank window, ps | 402 to 414 | 247 to 264 | 511 to 520 |
| Bank window, wiring raised by half, ps | 382 to 396 | 219 to 238 | 497 to 507 |
| Main hold window, ps | 472 | 346 to 345 | 561 to 562 |
| Bank track gate rise, 10 to 90 %, bit 0, ps | 136 to 108 | 185 to 146 | 101 to 81 |
| Share end to bank track (share_track), ps | 50 to 43 | 65 to 54 | 39 to 34 |
| Interlock margin, ps | 24.8 to 22.9 | 30.9 to 28.2 | 20.1 to 18.6 |
| Freeze skew, ps | 8.1 to 7.7 | 11.6 to 11.1 | 5.7 to 5.3 |
| Share gate time constants | 6.73 | 5.75 | 7.19 |
| alpha_error, th bench | 0.0115 to 0.0130 | 0.0122 to 0.0092 | 0.0160 to 0.0171 |

The share gates' peaks and widths did not move. The interlock's least margin is still the
comparator pulse after the share end, which now starts 1.5 to 3 ps earlier. Nothing on share_done
changed, so this is most likely the heavier bank_off coupling less back into it through the enable
gate; it was not traced further.

In rx_th's own configuration, with the kit cells in rx_clk extracted, the bank tracks for 414 / 261 /
522 ps at tt / slow / fast. Its interlock margin is 25.1 / 30.3 / 20.8 ps against 27.0 / 33.1 /
22.2 ps before, and its th bench's alpha_error is 0.0131 / 0.0097 / 0.0174 against 0.0115 / 0.0165 /
0.0163.

At slow the lane bench's in-place alpha run now reads code 7 at 0.903 (even) and 0.921 (odd),
against 0.919 and 0.944 in the clean-clone run of 56b4bbf, where the th bench reads 0.884 and
0.878. The excess over the th bench fell from 0.033 to 0.019 on the even parity and from 0.057 to
0.043 on the odd one. The lane's other rows at slow held: no PRBS errors in 258 bits, a vertical
opening 3.9 % from the model's, a threshold in operation 5.0 mV from its ideal and a least margin of
74.9 mV, at 4.87 pJ/bit.

The same alpha run shows the memory itself. The bank that is shared across a stepped main hold at
sample n is left holding the shared value, tracks a zero for sample n + 1 and is shared again at
n + 2, so y(n + 2) = alpha m y(n) / (1 + alpha), where m is the part of the shared value that the
bank kept. At code 0, where no bank is shared, y(n + 2) is 0.2 to 0.6 % of y(n), so
the main hold's reset leaves little. At slow m was:

| Code | 4 | 5 | 6 | 7 |
|---|---|---|---|---|
| Before, odd / even | 4.5 / 4.2 % | 5.4 / 5.8 % | 8.3 / 8.7 % | 10.1 / 11.0 % |
| After, odd / even | 3.2 / 2.8 % | 3.5 / 3.8 % | 5.8 / 6.1 % | 7.0 / 7.9 % |

The memory grows with the code, most likely because the master carries the whole bank. At code 7
it was about 10 %, not the 4 % that the window and the bank's own time constant suggested. The fix
takes off about a third of it, far from the 1 % aimed at.

The window is still short of 300 ps at slow. What remains to gain lies at the share's start, 113 ps
after the main hold freezes at slow, which waits on the slow rising edges of the track pre-driver
and of the hold-state latch, both heavily loaded nodes. A faster start would let the delay line end
the share earlier by the same amount and move the bank's start and the comparator pulse with it.
