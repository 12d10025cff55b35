# Lane over its CPU budget at fast

## What failed

The plan gives the whole transistor lane at most 10 CPU s a simulated UI at every corner. In the
clean-clone CI run of commit d43ea79 the two lane runs took 9.89 CPU s a UI at tt, 8.38 at slow and
11.26 at fast (schematic, on a machine busy with the rest of CI).

## Cause

A profile of a 48 UI piece of the lane at tt (commit 0898e87, rx_top then 2,081 device instances)
spent 531 of 586 s of transient analysis in loading the matrix, that is in evaluating the PSP
instances, about 13 us each an iteration. The clocked UI take about 83 time points each, most of them
at 10 to 20 ps, and 4.3 Newton iterations a point; the fast corner's sharper edges take about 11% more
time points. The 40 ns of channel flight before the phases start cost about 2,000 time points a run at
the 20 ps limit, some 5% of a whole run. The cost is set by the instance count and the edges, not by
the solver.

## Attempts

1. Full-precision deck times, the comparators' trim decode moved into the logic, and the encoders and
   demux cut from 1,544 to 464 transistors took the lane from 25 to 31 CPU s a UI to 8.3 at slow and
   over 11 at tt.
2. rx_clk's twelve kit flops (32 transistors each) were replaced by a 14-transistor flop on two
   non-overlapping phases, which took rx_clk from 740 to 552 instances and rx_top to 1,893. The lane
   then took 9.89 / 8.38 / 11.26 CPU s a UI.
3. Solver options on the 48 UI piece at tt: vntol 1e-5 with abstol 1e-10 saved 2.5% of the Newton
   iterations (19,470 against 19,971) and took longer on the shared machine (666 against 586 s); Gear
   integration had not finished after more than twice the default's time. Neither was taken, and a
   longer step limit is ruled out by the reference comparison (a 100 ps limit saved only 11% of the lane
   piece's time).

## Where it stands

Meeting 10 at fast needs about 11% fewer instance evaluations. The comparators hold 714 of the 1,893
instances and rx_clk 552; the next cuts would share the comparators' cal and clock inverters, slim
their output latch, and look again at rx_clk's delay line. The clean-clone CI run of commit ed8fe7b,
with the alpha run split into two decks side by side, gave 9.71 / 8.19 / 11.22 CPU s a UI and took 57
minutes against the 60 allowed; that of 94c5a34, whose lane runs shared the machine with the model
benches, 11.70 / 9.51 / 13.24. The clean-clone runs of 6db6ca1 and 16d3fb9, with rx_th extracted (224 transistor
fingers where the schematic has 96) and the alpha run in four decks, gave 7.93 / 6.45 / 9.67 and
6.98 / 5.94 / 8.32, within the plan at every corner, so the row left the pending list; the figure moves with the machine's load
and stays printed by the lane bench at every corner.
