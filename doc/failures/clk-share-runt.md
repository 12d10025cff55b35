# Clock: share gate a runt at fast with the kit cells extracted

## What failed

In rx_th's own configuration, where the kit cells inside rx_clk are simulated from their extracted
layouts, the th bench at fast read code 7 at 0.833 (alpha_error 0.0424, limit 0.04). Its waveforms
showed the bit-2 share gate peaking at 1.17 V and 63 ps wide at half swing, against 1.25 V and 71 ps
with the kit cells from SPICE, and the shared node after the largest step landing 1.7 mV (3.5% of the
step) higher. The interlock margins stayed above zero (75 to 89 ps from each share end to the other
bank's track), so the interlock figures alone could not see it.

## Cause

The share gate is a pulse between two taps of a kit-cell delay line: it starts when the hold freezes
and ends one stage after d2. At fast that left about 2.4 time constants of a bank unit sharing into a
main hold (11.1 ps at fast, 16.8 ps at tt, 27.9 ps at slow) above 90% of the supply at every corner
(26.5 / 41.9 / 63.7 ps at fast / tt / slow in place, kit cells from SPICE). A few fF of the cells' own
wiring were enough to narrow it into a runt. rx_clk carried no wire load on any net, so nothing in the
schematic showed how close it was.

## Fix

rx_clk carries an estimated wire load on every net from a floor plan beside rx_th's left edge, and
its routes to rx_th and the comparators sit in rx_fe. Two kit inverters (sg13g2_inv_4, twice) now lie
between d2 and the share-end tap, so each share gate stays above 90% of the supply for 7.2 time
constants at fast and 5.8 at slow (clk_timing bench, kit cells from SPICE). A pair of inv_4 then
inv_2 held the gates for 8.7 and 6.9 time constants but cut the bank's track window at slow from
264 to 224 ps, and no added stage left 3.7 and 3.2. The clk_timing bench holds each gate's peak and
its time above 90% in share time constants as rows in both configurations, the receiver's with the
wiring as estimated and raised by half.
