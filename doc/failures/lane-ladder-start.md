# The ladder taps started far from their bias

## What failed

In the first threshold run of the lane bench at tt (schematic, 35 UI of the front end), the
ladder taps started at 37 mV (t<1>) and 58 mV (t<7>) against 240 and 360 mV, and charged with a
time constant of about 17 ns through the run. The references of every comparator moved during the
sweep, and the mean of (t<7> - t<1>)/3 over the run was 27.2 mV against an LSB of 40 mV.

## Cause

The bench sets the bias nodes with `.ic` and took the operating point from a 3 ns transient
(`optran`), because the whole lane's latches defeat gmin and source stepping. That transient does
not keep the `.ic` values, and the ladder's decoupling capacitors hold the taps low for many tens
of nanoseconds. A plain operating point of the same deck keeps them (t<1> 240 mV, t<7> 360 mV, vcm
300 mV).

## Fix

Front-end decks (clock, alpha, calibration and threshold runs) skip the operating point (`uic`)
and start their first phase edge 150 ns into the run, with the transmitter idle, so that the
ladder and vcm settle first. `.ic` does not help with `uic` either (the taps still started near
0 V), and a plain operating point failed on the clock deck (gmin stepping, source stepping and the
transient operating point) although the threshold deck converged. With the 150 ns wait at tt
(schematic) the taps stood at 239.95 and 359.93 mV and vcm at 299.99 mV at the first edge, the
master opening stayed at 121.2 ps after ckp, and the wait cost about 57 CPU s a deck.

That wait was later replaced. Once the decks stepped at 10 ps, 150 ns of waiting inside the analysis
cost about 600 CPU s a deck, so the front-end decks now take their operating point from a 300 ns
`optran` in 1 ns steps (about 30 CPU s), which the sndr bench had shown to settle the ladder and vcm
on rx_fe to within 1 mV, and their first phase edge is back at 2 ns. The clock deck at tt then took
102 CPU s and put the master opening 121.4 ps after ckp, as with the wait.

The whole-lane deck still takes its operating point from a 3 ns `optran` and so starts with the
same low taps. It has not been checked how far into the lane they settle.
