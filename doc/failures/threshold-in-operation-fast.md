# Lane bench: thresholds in operation beyond the goal at fast

## What failed

The goal row spec.threshold_in_operation allows 10 mV between each comparator's threshold in operation, after the logic's trim, and (k-4) LSB of the ladder. In the clean-clone run of 56b4bbf the lane bench read 7.90, 6.11 and 10.32 mV at tt, slow and fast, the worst at fast on odd comparator 1. At tt and fast the calibration walk found every even comparator flipping between trim steps -1 and 0 and every odd one between 0 and +1, so the bench put their thresholds in calibration half a step (about 2.35 mV at fast) either side of code 0. At slow both banks flipped between 0 and +1. The logic, trained on the model with those thresholds, trimmed comparators 1, 2, 5 and 6 of the even bank one step (code 17) and comparators 1, 5 and 6 of the odd bank one step the other way (code 1). Without any trim the outer thresholds already stand 4 to 6 mV wider than the ladder at fast, and a step of 4.7 to 5.2 mV outward on comparator 1 of the odd bank took it to 10.3 mV.

## Cause

The walk steps the trim one whole code a comparator clock in a noiseless transient, so it only finds the code where the decision reverses. The bench took the threshold in calibration midway between the two codes. We measured where the thresholds really lie on a copy of the calibration deck, with a DC source in series with the positive input of each comparator and the seven comparators of a bank given different offsets. In calibration the seven comparators of a bank see the same held nodes and the same reference, so the offset at which the decision at code 0 reverses is the bank's threshold in calibration at that code.

| Offsets of comparators 1 to 7 (mV) | Corner, walk | Even bank decides 1 at code 0 from | Odd bank decides 1 at code 0 from |
|---|---|---|---|
| -2.0, -0.6, -0.15, 0, 0.15, 0.6, 2.0 | fast, -7 up to +7 | 0 | 0.15 |
| -2.0, -0.6, -0.15, 0, 0.15, 0.6, 2.0 | fast, +7 down to -7 | 0 | 0.15 |
| -2.0, -0.6, -0.15, 0, 0.15, 0.6, 2.0 | tt, -7 up to +7 | 0 | 0.15 |
| -0.1, -0.03, -0.01, 0, 0.01, 0.03, 0.1 | fast, -7 up to +7 | -0.03 | 0.1 |

So at fast the even bank's threshold in calibration lies between -0.10 and -0.03 mV and the odd bank's between +0.03 and +0.10 mV, about 1% of a trim step on either side of code 0, and not half a step. The walk's direction changes nothing, so the comparators' decision memory plays no part. The comparators of a bank are alike, so a bank's comparators all fall on the same side of code 0. The banks differ by some 0.1 mV. Over the comparators' integration the held differential input of the odd bank sits about 33 µV below the even bank's at every code, and the trim codes themselves move it by about 20 µV a step through kickback. A split of this size has no effect on calibration on the chip, where the comparator noise is 0.97 mV rms at fast.

The half step did harm through the model. With the threshold in calibration midway between two codes, code 0 and the next code out are exactly as far from an even split, and with the comparator noise in the model the logic's walk keeps whichever code drew fewer stray decisions in its 64. That is the outer code for about half of the comparators, which is what the logic did at every corner.

## Attempt 1: read the flip point from the latch's starting imbalance

The walk now also saves the two integrating nodes (da and db) of every comparator. At each step the bench reads db - da where the leading node reaches 0.3 of the supply, which is positive where the comparator decides 1 and moves by about 6 mV a trim step. The flip point is the zero of that imbalance, interpolated between the two codes where it changes sign, and the bench fails if the imbalance disagrees with any decision or changes sign more than once.

| Corner | Even bank flip (steps) | Odd bank flip (steps) | Logic's trim codes |
|---|---|---|---|
| tt | -0.004 | 0.009 | all 0 |
| slow | 0.000 | 0.011 | all 0 |
| fast | -0.005 | 0.007 | all 0 |

At fast the interpolated flips correspond to -0.02 and +0.03 mV, against the series-source brackets of -0.10 to -0.03 and +0.03 to +0.10 mV, so the imbalance reads the threshold in calibration to a few hundredths of a mV. That is far below the comparator noise, which is all the model needs.

With every trim at 0 the lane bench at fast reads 5.87 mV (run of 56b4bbf with this change, not a clean-clone run) (odd comparator 1 at -131.82 mV against -125.94 mV), and the second training on the measured thresholds now gives the same codes. The lane's other figures at fast did not move: no errors in 258 bits, least margin 72.1 mV on the transistors and 69.5 mV on the model, and a vertical eye of 162.3 mV against the model's 146.9 mV. At tt and slow the logic also keeps code 0 everywhere, and the lane bench reads 2.92 and 2.03 mV.

| Corner | Before (mV) | After (mV) |
|---|---|---|
| tt | 7.90 | 2.92 |
| slow | 6.11 | 2.03 |
| fast | 10.32 | 5.87 |

## Status

The row is met at every corner. What remains at fast is that the outer comparators' thresholds stand 4.1 to 5.9 mV (3 to 5%) wider than the ladder at trim 0, which depends on the held common mode against the ladder's (see Held common mode well below vcm). Calibration cannot take that out, because it holds the inputs at vcm and the references at vmid and so never sees it.

At tt the second training, on the measured thresholds, now locks at alpha 6 and tap -1 (measured_training_same reads 0), where the model's own choice on them is alpha 4 and tap 0. Retrained on the same model with seeds 2 and 3 it locks at alpha 6, tap -1 and at alpha 4, tap 0, while the model of the clean-clone run, with the old trims, gave alpha 4, tap 0 at all three seeds. The first training, whose codes the lane runs, keeps alpha 4, tap 0 and all trims at 0 with seeds 1 to 3. The alpha and tap adaptation on the measured thresholds at tt has not been looked into further.

The imbalance is read on nets inside rx_comp (da and db of each instance). If rx_comp is drawn and simulated from its extraction, those nets must keep their names, or the walk fails on the missing vectors.
