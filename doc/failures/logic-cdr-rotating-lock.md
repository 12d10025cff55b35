# CDR lock detector reading locked with the phase turning

## What failed

With the tap's LMS sign planted wrong (14 dB cable, tt, seed 7) the CDR read locked for 60,672 of
the 66,234 words of the run while W sat between -16,192 and -16,384 and the phase turned through
the UI. On the 50 dB cable (eye_closed) the CDR read locked for 1,578 words with W beyond -12,288,
so the sequencer went on to the scan and the check and ended in check_timeout.

## Cause

A window counted as quiet when its error sum stayed within QUIET_SUM and W was not exactly at its
clamp of 16,384. A phase that turns steadily through the UI averages the detector's error over a
window of 256 words to a mean of 2 or less, within QUIET_SUM, and the frequency integrator holds W a
few counts inside the clamp, so both conditions held.

## Fix

A window is quiet only if |W| stays within W_QUIET (12,288, three quarters of the clamp, about
370 ppm) on every word of it, beside the error sum. The bound lies well above the 6,711 that a
200 ppm offset needs, and above the peaks of 10,896 and 8,592 that W reaches from reset to lock at
+200 and -200 ppm with KI_SHIFT 3.

With the planted LMS fault the CDR never reads locked, W stays between -16,288 and -16,384 after the
first 2,000 words of adaptation, and the run ends in cdr_timeout instead of adapt_timeout. On the
50 dB cable the CDR reads locked for 1,280 words early in adaptation while W runs out to its clamp,
then stays unlocked with W between -16,320 and -16,384, and the eye_closed case ends in cdr_timeout
after 66,260 words. That case still expects adapt_timeout or check_timeout and fails in the logic
bench until it accepts cdr_timeout, the flag for an adaptation that ends with the CDR unlocked.
