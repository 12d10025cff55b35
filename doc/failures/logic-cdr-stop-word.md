# CDR phase moving a word after it is disabled

## What failed

In the registers case of the logic bench a start written to CONTROL sent the sequencer to the wait
state, and PHASE read code 0 with the CDR disabled. Two words later PHASE read code 1.

## Cause

The loop updated the phase on the enable registered a word late, so it took one more step by W
after the enable fell. That step shows only when it crosses a code, which it did once the frequency
gain changed.

## Fix

The loop updates only while the enable and its registered copy are both high, so the phase and the
frequency word stop on the word in which the enable falls.
