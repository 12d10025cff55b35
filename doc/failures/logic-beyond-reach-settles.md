# Beyond-reach cable settling instead of timing out

## What failed

With the alpha step at 64 (tap step 16 or 32), both loops settled on the 30 dB cable after 9,000 to
10,000 words, at alpha 0 to 1 and tap -1 or -2, and the run ended in check_timeout rather than
adapt_timeout (training on the model's logic_beyond case, fixed seed).

## Cause

On this cable the loops are not held at an end stop. The alpha update changes sign between codes 1
and 2 with the tap at -1 or 0, so the sign-sign loops have a true resting point there even though the
eye is closed, and the end-stop rule never applies.

## Fix

The alpha step is 128. Between codes 0 and 1 the update is then too weak for the loop to turn back
three times in a row within the 65,536 words of adaptation, and the run ends in adapt_timeout with the
fixed seed and with two other seeds of the model's noise. Note that the flag now comes from a slow
loop and not from an end stop. A loop that settles on a closed eye is still caught by the PRBS check,
which then ends in check_timeout.
