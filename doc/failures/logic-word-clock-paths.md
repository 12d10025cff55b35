# Logic: word-clock paths longer than a period at slow

## What failed

The first runs of rx_dig through the flow missed setup on clk150 at the slow library corner
(1.08 V, 125 C), against a period of 6.67 ns:

- from an alpha loop's dwell counters through its longest-dwell code to the margin scan's centre,
  9.9 ns after placement (slack -3.5 ns);
- with that repaired, from the data level and the tap through the eight error signs, the sum of the
  word's sign products, the accumulator and its step compares to the alpha and tap codes, 8.2 ns
  after placement (slack -1.9 ns). With the sum as a tree it still missed by 0.23 ns after routing,
  and by 0.18 ns with the step compares moved ahead of the update.

Timing repair cannot recover that much, and the logic bench in Icarus had no way to see it.

## Cause

Every reduction was written as a chain:

- the longest-dwell search compared the eight dwell counts one after the other;
- each loop's update added eight +-1 terms in turn;
- each error sign added the tap and the level to the code before comparing the result with 4;
- the accumulator added the update to the sum before comparing the total with each step.

Yosys keeps the order of a written chain, so each became a ripple of compares or adds, and the level
loop's code sat at the head of the longest of them.

## Fix

The same functions, with shorter paths:

- the longest-dwell search is a tree of three compare levels, in which the lower code wins a tie;
- the code and its tap term are added before the level arrives, and each sign of the level term
  gives one bound, so one compare follows the level;
- each loop takes its votes, the agreements among the word's eight sign products, counted by an
  adder tree, and moves its sum by twice the votes less eight;
- the sum less the step and the sum plus the step are formed before the votes arrive, so only a 4-bit
  compare of the votes with a bound decides a step.

The new rx_lms with its three loops was proven equal to the old one by induction in Yosys
(`sat -tempinduct` on a miter of the two, asserting equal outputs and equal loop registers with each
sum within 4,103 of zero, which holds because a sum never reaches its step). The logic bench's cases
therefore run unchanged. The slack after routing is in the datasheet.
