# Tap equilibrium taken from the wrong end

## Cause
The first LMS survey scanned the tap gradient from -3 upward and took the first change from up to down as the tap that the loop settles to. On the 20 dB cable at alpha code 4 that was tap -2, where 991 of 1905 decisions were wrong and the gradients meant nothing. The tap loop starts at 0 and never reaches it.

## Fix
`model.search.settled` walks from the loop's start (tap 0, alpha code 0) in the direction of the gradient and stops at the first turn or end stop, on the side nearer zero. `tests/test_model.py` checks the walk from both sides of a gradient with two turns.
