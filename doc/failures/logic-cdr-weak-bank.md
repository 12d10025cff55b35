# CDR running through the UI with alpha pinned

## What failed

alpha_pinned (20 dB cable with a bank that realises a third of each code's alpha) ends in
cdr_timeout after 66,260 words, where the case expects adapt_timeout. Alpha runs to code 7 as the
case intends, but at the adaptation time-out the CDR is not locked.

## Cause

With a third of the alpha the equalised response keeps a long post-cursor tail, and the detector's
error averages about +3 over the whole UI. The loop held a lock point near code 30, half a UI from
the model's eye centre, for a few thousand words, then the tap, which dithers between 0 and +-1 on this channel, moved
the decisions, the frequency word integrated the positive mean to its clamp, and the phase turned
through the UI for the rest of adaptation: W sat at its clamp for 28,541 of the 65,536 words. The
sequencer reports cdr_timeout whenever the CDR is not locked at the adaptation time-out.

## Status

Open. The case stays as it is and fails in the logic bench. With KI_SHIFT 3 and the lock detector's
frequency bound it still ends in cdr_timeout after 66,260 words, with alpha at 7.
