# Comparator: thresholds shrink when the held common mode is low

The main holds come out of the master switch 100 to 170 mV below vcm (see the track-and-hold note on the held common mode), while the reference pair sits on ladder taps centred on vcm. With one tail shared by the signal and reference pairs, comparator 7 (reference +120 mV) switched at +78 mV when the inputs sat 100 mV low and at +66 mV when they sat 150 mV low, at tt.

## Cause

The pair whose gates sit lower takes most of a shared tail current. The signal pair then has the larger gm, and the reference differential counts for less in the balance on da and db.

## Fix

Each pair has its own 1u tail, so each current is set mostly by its own tail. With the inputs 100 mV low the same comparator now switches at 0.90 of its reference at tt and 0.88 at slow, and at 0.88 and 0.85 with the inputs 150 mV low. The rest is left to the model, which takes the thresholds measured in place with the track-and-hold's own held common mode.
