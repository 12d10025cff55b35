# Lane operating point does not converge

## What failed

The first whole-lane decks, with every block in transistors, stopped before time zero. ngspice's
direct iteration, gmin stepping and source stepping all failed on the operating point, and the
attempts cost four to five minutes of CPU before giving up. Each block alone converged, although
rx_clk and rx_demux needed 14 to 16 s.

## Cause

The latches of rx_clk (the interlock between the parities), the SR latches of the comparators and
the demux flip-flops each have two stable states. Joined together, Newton's method wanders between
them and the stepping methods cannot pull it out.

## Fix

The lane bench takes its operating point from a short transient (ngspice's `optran`, 3 ns in 10 ps
steps with no supply ramp). The bias nodes with large decoupling start where the ratiometric pad
divider and ladder hold them (`.ic` of vcm at vdd/4 and the taps at vdd/4 + (k-4) vdd/60), so the
transient only has to settle the logic. It converges in about 40 s of CPU at tt.
