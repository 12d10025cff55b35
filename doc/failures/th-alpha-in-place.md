# Alpha in place

## What was seen
The th bench now measures rx_th where the lane uses it: behind the bench transmitter and rx_pad at
the pad's own common mode, with its phases from rx_clk driven by the bench phases, and loaded by the
fourteen comparators of rx_fe. Alpha is read on the shared nodes at the comparator clock edge, from a
pulse held only in sample n-1 and one held only in sample n, on both parities, one static code a run.

The first lane's in-place alpha run read 0.063 / 0.068 / 0.084 from code/8 at tt / slow / fast,
most of it a bench schedule that changed the code too late for rx_clk's two captures. What was left
(0.015 / 0.029 / 0.039) came from the circuit: the bank units froze 1 to 21 ps before their main
hold, the bank tracked for 244 ps against 416 ps for the main hold at slow, and the held common mode
sat 100 to 170 mV below vcm.

## Cause and fix
- One freeze edge for a main hold and its units, and no bank reset, so the bank tracks in the main
  hold's window (clock notes on the freeze skew and the bank track window).
- Master dummies on `smpn` (note on the held common mode).
- The slice reset switches went with the bank reset, about 1.4 fF a plate at tt. The device replica
  had also been trimmed on benches whose replica sat on a floating node (note on the bench supply
  node). In place, with the 0.72u replica, the ratio of a unit to the main node came out 1.7%, 0.9%
  and 2.1% low at tt, slow and fast. The replica is now 1.14u, which adds 0.69 fF a plate
  (1.64 fF/um of PMOS in inversion at tt), 1.5% of a unit.

## Attempts
All figures schematic, th bench, maximum step 10 ps.

| Attempt | Change | Worst abs(alpha - code/8), tt / slow / fast |
|---|---|---|
| 1 | freeze edge, no bank reset, master dummies, replica 0.72u | stopped after code 3: 0.0062 / 0.0035 / 0.0079 at code 3, about 0.014 / 0.008 / 0.018 at code 7 by the slope |
| 2 | replica 1.14u | 0.0034 / 0.0096 / 0.0039 |

With the 1.14u replica, alpha runs from code/8 - 0.004 at fast to code/8 + 0.010 at slow, where code
7 reads 0.884. Gains at code 0 are 0.984 / 0.976 / 0.988 and at code 7 0.553 / 0.541 / 0.562 per volt
at the pads (tt / slow / fast). The two parities agree within 0.001 in alpha and gain.

## Bench accuracy
The bench runs with a 10 ps maximum step. At code 7 its shared-node samples at the comparator edges
lie within 0.07 mV (tt) and 0.02 mV (slow) of the same deck run with reltol 1e-4 and a 2 ps step,
and the held common mode within 0.4 mV. A 20 ps step was 1.1 mV off at tt. The bench takes about
120 CPU s a code at tt, 950 CPU s a corner.
