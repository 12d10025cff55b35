# Flow: alpha lines with no bound on their skew

## What failed

rx_clk captures alpha at every sample, on the even side and then on the odd one, so a capture
comes every UI (0.833 ns). The flow's constraints held alpha only to the host's output window,
0.2 to 5.7 ns after clk150 at its port, and put no bound on how far apart the three lines may
change. A step from 3 to 4 changes all three lines, and a capture that falls between the first
and the last of them takes a code that is neither, for example 7 or 0. With more than a UI
between them two captures can do so, one on each side.

In the routed rx_dig of an intermediate RTL (the alpha lines' data checks in the constraints, the
trim headroom still one chain; its commit is not in this history), timed one corner at a time, the three lines arrive
within these windows after the launching edge of clk150 (earliest to latest over both edges, with
the 5% derate on the whole path):

| Line | slow, ns | fast, ns |
|---|---|---|
| alpha[0] | 2.726 to 3.953 | 1.165 to 1.689 |
| alpha[1] | 2.699 to 4.024 | 1.152 to 1.729 |
| alpha[2] | 2.799 to 4.243 | 1.197 to 1.805 |

With credit for the clock tree that two paths share, the spread is 1.417 ns at slow and 0.601 ns
at fast.

## Cause

alpha is not a register's output. rx_dig selects between the margin scan's candidate and the
alpha loop's code on the sequencer's state, and the scan forms its candidate from its centre, the
parameter it moves and the move, in logic after its registers. The shortest path runs from the
loop's code register through two gates (alpha[1]), the longest from the scan's place register
through the candidate's logic and the select (alpha[2]).

## Fix

The constraints now bound the skew. Each line's latest arrival is checked against every line's
earliest, its own included, by a zero-cycle data check that leaves 0.5 ns once clk150's setup
uncertainty is taken off. At most one capture can then see a half-changed code, and a third of the
UI is left for the capture's aperture, the route to rx_clk and its input gates. An output delay
could not do this, because the two library corners move the whole window by more than a UI. The
flow bench reads the spread from the same checks and reports it as alpha_arrival_spread_ns.

The RTL above misses these checks by 0.917 ns at slow and 0.101 ns at fast. Sizing cannot close
that, so the fix that remains is in the RTL: alpha leaves rx_dig from three registers loaded with
the selected code, one clk150 cycle later. pi already leaves from registers, and the same checks
on its six lines, timed in the same layout, give it a spread of 0.446 ns at slow and 0.189 ns at
fast, so a registered alpha is expected to meet 0.5 ns with little to spare at slow.

The data checks alone did not close it: in the flow's repair after clock-tree synthesis (with
the trim headroom formed per comparator) the lines still missed them by 0.65 ns behind the select. alpha now leaves from
three flops of one clock, a word later, which the BLANK words of every test cover; the next flow
run (outside CI) read a spread of 0.12 ns.
