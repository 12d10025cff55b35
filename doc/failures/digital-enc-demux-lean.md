# Encoders and demux: lean first cut too slow

## What failed

The first lean encoder counted the taps with four mirror full adders, which is exact for any
pattern of bubbles. In the encoder bench it settled up to 840 ps after the last tap moved at tt.
Behind it, the new demux read four wrong words out of eleven in the demux bench's late case at
tt, where every comparator decides at the very end of its pulse.

With a faster encoder the late case still failed at slow. The first odd code was left at half
supply on its pass gate, because the capture window closed 104 ps after that code moved and the
minimum pass gate could not charge the stored node in time.

## Cause

The adder tree is six complex gates deep, with three-high stacks at minimum width, and each
130 nm stage with its fan-out costs 60 to 120 ps at tt. A capture window that closes as its own
bank's next pulse starts leaves a code only P less the pulse width (about 0.72 ns in the late
case) from the end of a pulse, and the comparator's output latch, the encoder and the pass gate
used almost all of it at slow.

## Fix

- The encoder replaces each tap by the majority of itself and its neighbours, finds the code by
  a transmission-gate binary search on the votes, and drives each output from one AOI22 that also
  takes the calibration select. It is exact for every clean code, within one step of every origin
  for a single bubble, and settles in 460, 655 and 340 ps at tt, slow and fast (encoder bench,
  schematic).
- The demux delays cke, cko and ck4 by six inverters before forming its capture phases, so each
  window closes a few gates after its own bank's next pulse starts, still before that bank's
  codes can move. The pass gates are 1.5 times the minimum with a doubled PMOS.
- In the demux bench's late case the capture setup margin is now 352 ps at tt and 198 ps at slow,
  and every word after start-up reads right (schematic).
