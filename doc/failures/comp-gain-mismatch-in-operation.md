# Comparator: offset in operation beyond the row at fast

## What failed

The offset row allows 10 mV of comparator offset after trim. The offset bench used to read comparator 1 alone with cal high, the configuration that the trim nulls, so its figure could not exceed about half a trim step. We rewrote it to read every position of a bank in operation too: cal low, references at their ladder taps, the trim that the calibration walk found, against a mismatch-free copy of the same comparator on the same ladder. On the comparator of commit 2819e9f (schematic, 20 samples of seven positions) the worst offset was 7.13, 4.88 and 11.25 mV at tt, slow and fast, every worst one in operation. The residual in calibration stayed within 2.2 mV.

The spread in operation grew with the reference. At fast its sigma was 1.4 mV at position 4 and 3.8 and 4.1 mV at positions 1 and 7.

## Cause

The signal pair and the reference pair each have their own tail, and a threshold in operation is the reference scaled by the ratio of the two pairs' gains. Calibration tied both reference gates to vmid with the main holds at vcm, so the reference term vanished and the trim never saw the ratio. We ran the bench at fast with the kit's mismatch on some devices of the sample only (a copy of the bench outside the project, 20 samples; sigma of the threshold in operation less the ideal, defined below):

| Mismatch on | Sigma at position 4 (mV) | Sigma at positions 1 and 7 (mV) |
|---|---|---|
| every device | 1.43 | 3.80, 4.11 |
| the two tails alone | 0.14 | 2.22, 2.28 |
| the four pair transistors alone | 1.44 | 2.55, 2.71 |

The tails and the pairs carry about 2.2 mV each at the outer positions. The tails are switches in triode, so a pair's mean threshold voltage also moves its current. Halving either term by area would take four times the tail area on clkb and four times the pair area on the shared node.

## Fix

Each comparator is now calibrated on its own reference. Input switches put the signal gates on the held inputs in operation and on calp and caln in calibration, and rx_fe ties those to the comparator's own taps. Both pairs then see the reference, and the trim nulls the decision at the threshold itself. The reference pair stays on its taps through its series switches, which are always on, and vmid is gone.

| Attempt | Input switches | Worst of 20 samples at fast (mV) | Sigma at position 4, and at 1 and 7 (mV) | Alpha error, tt / slow / fast |
|---|---|---|---|---|
| before | none | 11.25 | 1.43; 3.80, 4.11 | 0.0130 / 0.0092 / 0.0171 |
| 1 | 0.5u | 9.06 | 3.24; 3.82, 4.32 | not run |
| 2 | 1u | 3.44 | 1.07; 1.77, 1.70 | 0.0612 / 0.0395 / 0.0685 |
| 2, bank replica retrimmed | 1u | 3.44 | as above | 0.0115 / 0.0127 / 0.0139 |

The figures of the attempts take the mismatch-free copy's threshold in operation less its own residual in calibration as the ideal. With the new calibration that copy keeps codes of +-1 at the outer positions, and its rounding to a whole code is no offset of a sample.

- Attempt 1 removed the gain term, but the tail step lifts the small gate nodes behind the switches, and the mismatch of the two paths' resistances left an offset that differs between calibration and operation: 3.2 mV sigma at position 4, against 1.4 mV before.
- Attempt 2 uses 1u switches (1.6 kohm at slow), which leaves about 1 mV of that. The switches add 3.7 fF to each comparator's load on the shared node (comp_noise's cin_reset_ff, 1.82 to 5.52 fF at tt), 26 fF on each node, and code 7 fell from 0.862 to 0.814 at tt, which missed the alpha row at tt and fast.
- The bank plates' replica was then retrimmed: the pmos replica from 1.14u to 3.1u and both replica segments from 11.3 to 13.5 um, in the schematic and in the drawn layout. The th bench on the extraction gives the last row, and rx_th's DRC, LVS and extraction pass. A 2.45u replica gave 0.0228 / 0.0039 / 0.0265 and a first replica-segment layout failed Cnt.c, with the ntap's top contact 0.05 um inside its Activ.

The noise deck's replica now has its signal gates behind the input switches, and the comparator noise at tt rose from 1.09 to 1.17 mV rms.

## Status

Offset bench on commit 06e030d (schematic, 20 samples): 3.63 mV at tt and 3.44 mV at fast, all within the residual of one trim step and the switches' 1 mV. In the clean-clone run of 074d4a7 (schematic, 20 samples a corner): 3.70 / 5.25 / 3.50 mV at tt / slow / fast, each worst one in operation, with the residual in calibration at most 2.25 / 1.95 / 2.45 mV; offset_over_temperature 6.40 mV at slow (5.75 mV the reverse); the lane's thresholds in operation 6.24 / 3.01 / 9.41 mV from (k-4) LSB. At the crossed corners (make crossed on commit 3db1fdd): 4.00 mV slow and cold, 4.19 mV fast, hot and low, 4.63 mV ss with bcs, 3.50 mV ff with wcs.
