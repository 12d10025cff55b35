# Lane run time

## What failed

A first estimate from the front end alone (pad, ladder, rx_clk, rx_th and the fourteen
comparators) gave about 14 s of CPU for each ns simulated at tt, and about 18 s once the encoders
and demux are added. A single 400-bit lane would then take about two hours of CPU per corner, far
beyond what CI can give.

## Cause

The PSP model dominates. In a run of rx_clk alone, 25 of 28 s went into loading the matrix, and the
clock edges of the phases set about 78 time points per ns whatever the largest step is. Raising the
step limit from 20 ps to 100 ps saved only 14% of the time points.

## Fix

- The bench phases stay idle until six UI before bit 0 reaches the sampler, so the 54 UI of flight
  through the channel cost almost nothing.
- The lane runs twice at once, 137 bits each (141 before the second failure below), with bit 0 on the even path in one run and on the odd
  path in the other. Each run compares at least 127 consecutive bits, so every PRBS7 pattern is seen
  by both paths, and the wall time is that of one run.
- The alpha and threshold runs use the front end alone, and they run at the same time.

## Second failure: CI near its limit

### What failed

With all three corners, CI's whole run took 108 minutes against a limit of 120, because each
corner's lane bench runs a clock run, then its alpha and threshold runs, then its two lane runs, one
after the other.

### Cause

A 62 ns piece of the lane at tt (the last 26 UI of it clocked) spent 630 of 750 s of analysis in loading
the matrix: the front end alone holds about 2,300 PSP instances, among them 48 transistors of static trim gates in each
comparator, and each clocked UI takes about 110 time points and 420 Newton iterations. The sparse solver's
factor and solve steps took the rest.

### Fix

The lane bench's decks select the KLU solver and save only the vectors that they read. On the same
piece KLU gave the same 3528 time points and 12543 iterations (12544 with Sparse 1.3), waveforms
within 0.11 mV, and 19% less CPU time; with only the read vectors saved it took 327 MB against
720 MB with Sparse 1.3 and every vector.
The trim gating in the comparators is the next place to look if CI needs more room.
Each run now sends 137 bits instead of 141 and compares 129 of them, still at least 127 on each path.
With these changes the whole `.ci/run` on a clean clone took 106 minutes, still close to the limit:
the fast corner's lane bench, at 31 CPU s a simulated UI, sets it. Tried and not taken: reltol 2e-3
(18% less CPU on a fast-corner piece, but shared-node samples moved by up to 11 mV) and itl4 of 30 and
100 (slower).
