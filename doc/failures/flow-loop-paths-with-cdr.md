# Flow: the CDR's and the loops' word-clock paths at slow

## What failed

With the trim headroom formed per comparator (an intermediate RTL whose commit is not in this history), the routed rx_dig still missed
setup on clk150 at the slow library corner. In the flow's repair on global routes (flow bench runs
outside CI):

- from the margin scan's place register through the phase offset, the CDR's error, the
  proportional add with its clamp and the phase's add into the CDR's phase and frequency words,
  9.5 ns against 8.6 ns required (slack -0.90 ns);
- with those registered, from the LMS's decided tap through the error slicers, the vote count and
  the alpha loop's crossing into its code, sum and quiet count (slack -0.79 ns);
- with the alpha votes registered, from the same slicers into the tap loop's quiet count and
  settling count, -0.24 ns after routing;
- with those counts a word behind, from the PRBS checker's state through its compare and mismatch
  count into the margin scan's score, -0.29 ns on global routes.

## Cause

Each path put a chain of adds or compares and a wide register update behind one word clock edge:
the CDR's offset add, proportional add, clamp and 22-bit phase add; the slicers, the tree of vote
counts, the step compare and the 13-bit quiet count's update behind it.

## Fix

- The CDR's error and its clamped phase step are registered, two words more of loop latency against
  a loop that settles over thousands of words.
- The alpha votes are registered, held at four of eight (no move) while the loops are disabled. The
  alpha step of 128 needs eight words or more, so a word's delay moves it by little.
- At first the tap votes stayed on their own word, because registered alone the tap loop (step
  16, which can cross in two words) overshot into a cycle of -1, 0 and 1 that never settled, and six short-cable cases of the
  logic bench ended in adapt_timeout (logic bench outside CI); each loop's settling count,
  quiet count and push follow a crossing a word later, from the crossing as registered, so only
  one-bit registers sit behind the slicers and the vote count.
- The margin scan takes the checker's count a word late, registered, with its blank a word longer,
  so that it counts the same words as before. The logic bench on that commit (outside CI) failed no
  case.
- A clean-clone run of the next intermediate commit (not in this history either) still missed setup at slow by 0.047 ns, from the
  decided tap through the slicers and the vote count into the tap loop's code and sum. The tap votes
  are now registered as well, and a loop with late votes does not count the word after a crossing,
  whose votes were taken before the step; with that the tap loop settles as before (logic bench
  outside CI: no case failed, the worst lock from sixteen phases after 15,157 words).
