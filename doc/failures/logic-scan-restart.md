# Margin scan running on after a restart

## What failed

A start written to CONTROL while the sequencer was in SCAN sent it to the wait state, but the scan
kept running on the calibration's codes. Restarted 140 words before the end that the same training
reached without the start (14 dB cable at tt), the scan stayed active for another 136 words and
ended with a done pulse in the calibration state, which loaded its best alpha and tap into the loops
and cleared their sums and dwell counts.

## Cause

The scan stopped only at its own end or at a new start, and its done pulse loaded the loops in any
state of the sequencer, with hold set too.

## Fix

The scan stops whenever the sequencer leaves SCAN, and its alpha, tap and phase offset load only on a
done pulse in SCAN with hold clear. The restart case of the logic bench writes a start in every state
of the sequencer; after the start in SCAN the scan stays stopped with no done pulse for 300 words,
alpha and tap hold, and every training after a start locks with settle_words counted from the start.
