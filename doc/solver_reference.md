# Solver settings of the lane decks

The lane bench runs two kinds of transient deck. Block-measurement decks drive the front end (rx_fe) at its
pads with one EMF level a UI and give alpha, the gains and the in-place thresholds. Lane decks run the whole
rx_top behind the channel with PRBS7. Both use KLU and trapezoidal integration, and both start from the same
operating point: the bias nodes set by `.ic`, then a 3 ns transient operating point (`optran 0 0 0 10p 3n 0`).
Until now both printed and stepped at 100 ps (`.tran 100p ...`) with the default reltol of 1e-3.

We hold both kinds to a tight reference. The figure compared is the shared-node sample that the comparators
read, v(sep) - v(sen) at each rising edge of cke and v(sop) - v(son) at each rising edge of cko. The worst
difference from the reference must be at most 1 mV in a block-measurement deck and at most 5 mV in a lane deck.

## Reference

The reference runs a short piece of each kind of deck at each corner with reltol 1e-4 and a 2 ps print and
largest step, with everything else as in the decks.

| Piece | Circuit and stimulus | Clocked UI | Samples compared |
|---|---|---|---|
| Block measurement | rx_fe fed through bench_tx at vdd/4, alpha code 4, the alpha run's two isolated 0.2 V EMF steps in eight slots, then twelve seeded random EMF levels within +-0.3 V | 23.6 | 21 |
| Lane | rx_top with the 10 m channel, the first 12 bits of PRBS7 and the lane's 12 UI tail, phases from 6 UI before bit 0, alpha code 4, trims at zero, phase from the model | 30.25, after about 48 UI of flight | 23 |

Samples are taken at every comparator edge from the one that reads the first level or bit to the end of the
run, so each parity is compared about ten times.

The reference is converged well below the limits. On the block-measurement piece at tt, a 5 ps step at the
default reltol lies within 0.02 mV of it and a 10 ps step within 0.29 mV, so the step and not reltol sets the
error. For time, the lane reference at the fast corner was run with a 5 ps step at reltol 1e-4. Every figure below
comes from the schematics and benches of commit ac84362.

## Comparison

CPU seconds are the ngspice process's own (wait4, user and system) divided by the clocked UI of the piece.
The machine was shared with other simulations throughout, so the figures may read a few percent high. A lane piece carries about 48 UI of channel flight before its phases start, which every lane run pays
once, so its figure a UI is higher than that of a 155 UI lane run at the same settings.

Block-measurement piece, worst difference from the reference and CPU s a clocked UI (schematic):

| Setting | tt (mV) | tt (CPU s/UI) | fast (mV) | fast (CPU s/UI) |
|---|---|---|---|---|
| reference: reltol 1e-4, 2 ps | | 30.3 | | 31.4 |
| 100 ps, reltol 1e-3 (the decks until now) | 2.58 | 7.7 | | |
| 10 ps, reltol 1e-3 | 0.29 | 9.8 | 0.43 | 9.8 |
| 5 ps, reltol 1e-3 | 0.02 | 15.0 | | |

Lane piece, worst difference from the reference and CPU s a clocked UI with the flight included (schematic):

| Setting | tt (mV) | tt (CPU s/UI) | fast (mV) | fast (CPU s/UI) |
|---|---|---|---|---|
| reference: reltol 1e-4, 2 ps at tt, 5 ps at fast | | 107.8 | | 61.6 |
| 100 ps, reltol 1e-3 (the decks until now) | 4.48 | 16.4 | 6.43 | 18.0 |
| 20 ps, reltol 1e-3 | 3.54 | 18.4 | 3.04 | 23.2 |

On the block-measurement piece the error is the sampling pedestal resolved differently at each edge
(1.2 mV rms at 100 ps, gains off by up to 0.018). It falls with the step, not with reltol: at 5 ps the
default reltol already lies within 0.02 mV of the reference. For that reason reltol 2e-3 and trtol were not
run here (an earlier fast-corner trial of reltol 2e-3 moved the samples by up to 11 mV, see the note Lane run
time). The lane piece at tt also carries a common offset that is the same at 100 ps and at
20 ps (mean +2.9 and +3.1 mV), so it is not the step, and since the front end alone shows no such offset it
comes from what only the lane deck holds (the channel and its coupling capacitors, the logic and its supply
current). Its cause is not yet isolated. At fast the lane's samples differ from the reference by 3.9 mV rms at 100 ps
and by 2.1 mV rms at 20 ps.

The slow corner was run later, on the schematics of commit 6ee7e40, with the lane reference at a 5 ps step
as at fast and four pieces at a time (`reference.py all --corners slow --settings step10p step20p
--lane-reference-step 5p --runs-at-once 4`). Worst difference from the reference and CPU s a clocked UI
(schematic):

| Piece | 10 ps (mV) | 10 ps (CPU s/UI) | 20 ps (mV) | 20 ps (CPU s/UI) | reference (CPU s/UI) |
|---|---|---|---|---|---|
| Block measurement | 0.06 | 9.0 | 1.24 | 6.6 | 27.0 |
| Lane | 0.09 | 16.2 | 0.77 | 10.9 | 30.9 |

At slow the block-measurement piece would miss its 1 mV at 20 ps, which bears out 10 ps there, and the lane
piece sits 0.77 mV from its reference at 20 ps. Until that run, pieces that ran side by side could take one
another's settings (doc/failures/reference-thread-settings.md). The tt and fast figures above come from runs two
at a time under that fault; their CPU times differ with the step as they should, but they were not run again
after the fix.

## Settings chosen

| Decks | .options line | .tran | Worst difference | CPU against 100 ps |
|---|---|---|---|---|
| Block measurement (clock, alpha, thresholds, trim steps) | `.options klu` | `.tran 10p STOP` (10 ps print and largest step) | 0.29 / 0.06 / 0.43 mV (tt / slow / fast), limit 1 mV | +27% |
| Lane | `.options klu` | `.tran 20p STOP` (20 ps print and largest step) | 3.54 / 0.77 / 3.04 mV (tt / slow / fast), limit 5 mV | +12% at tt, +29% at fast |

- The block-measurement decks must move off 100 ps, which is 2.58 mV out at tt. 10 ps meets 1 mV with margin
  at both corners run (20 ps was not tried on this piece); 5 ps buys accuracy that the limit does not need for
  1.5 times the CPU of 10 ps.
- The lane decks at 100 ps miss 5 mV at fast (6.43 mV) and meet it at tt by only 0.5 mV, on top of an offset
  that does not shrink with the step. 20 ps keeps both corners run about 1.5 mV or more inside the limit for
  12% (tt) to 29% (fast) more CPU.
- reltol stays at its default of 1e-3 in both. The front end shows no reltol error at that setting, and the
  lane's offset is inside the limit.

## Reproducing it

`make reference` runs the reference and every candidate at every corner through `signoff sim` (a scratch
configuration in `build/reference`), two ngspice runs at a time unless `--runs-at-once` says otherwise, and writes the table to
`build/reference/comparison.md`. It takes several CPU hours, most of it in the lane references, and is not
part of CI. `--corners`, `--kinds` and `--settings` choose a part of it.

## Offset bench

The offset bench runs its own transient, so its step was held to a reference of its own: one mismatch
sample at tt (seed 1, schematic, the circuits of commit 06e030d) with reltol 1e-4 and a 2 ps step, and
the same sample at 10 and 20 ps with the default reltol. The searches are adaptive, so a setting that
moves one decision can walk a comparator to another code.

| Setting | Largest difference from the reference, 14 thresholds in operation | In calibration | Worst offset | CPU s |
|---|---|---|---|---|
| reference: reltol 1e-4, 2 ps | | | 2.75 mV | 308 |
| 10 ps | 0 mV, every code the same | 0.13 mV | 2.75 mV | 84 |
| 20 ps | 3.56 mV, two comparators at another code | 0.62 mV | 3.13 mV | 52 |

The bench keeps 10 ps.
