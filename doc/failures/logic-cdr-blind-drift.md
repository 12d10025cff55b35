# CDR phase drifting through the margin scan's edge tests

## What failed

In the margin scan's edge tests the DFE's thresholds or trims sit off the data, so the CDR is blind,
holds its frequency word W and moves the phase by W alone. A candidate's edge tests kept it blind for
up to 488 words in a row. In the logic bench's traces the phase moved by up to 20 steps in one such
stretch at tt (seed 7, W = -2,656) and by up to 30 steps at fast (seed 7, alpha-5 candidate,
W = -4,352), and over the whole scan at fast it ranged from -21 to +22 steps about the final lock
point. The edges were then measured at phases far from the lock point, and the candidates' scores
carried that drift: at fast the scan needed 11,106 words and ten rounds, and at slow (seeds 7 and
23) it kept alpha 3, 11.1 and 10.6 mV short of the model's best margin at alpha 4.

## Cause

W is the integral of the detector's error, with KI_SHIFT 4 at the time. Around lock it wandered by
about 1,000 to 1,600 (2^-16 step a word, 30 to 50 ppm) from the error's noise alone, and by more
after a candidate's change of alpha, which moves the Mueller-Muller lock point while the CDR had only
the test's 8 blank words and its 32 counted words to follow before the edge tests started. Held over
488 words, W of 1,600 moves the phase by 12 steps.

## Fix

- Between two edge tests the scan puts the thresholds and trims back on the data for BLANK and GAP
  words (8 and 24). The CDR tracks for the last 24 of them, after its 8-word blind tail, and the
  proportional path pulls the phase back before the next test. A blind stretch is now at most
  48 words, one test and the tail.
- A test after a change of alpha waits BLANK_PHASE words, as after a change of phase offset, so that
  the CDR has settled on the new lock point before the candidate's edge tests. The first test of a
  scan waits as well when the trained alpha differs from the one the loop holds at the start.
- KI_SHIFT is 3 (see the note on the CDR's frequency gain). With the rests in place, W ranged from
  -4,128 to +1,936 through the scan at tt (seed 7), against -6,880 to +3,168 with KI_SHIFT 4.
- The longest scan grows from about 23,500 to 39,722 words, and SCAN_WORDS from 24,576 to 40,960.

The phase in the counted words of each edge test, against the phase at the end of the candidate's
valid test, from traces of the front end's sampling phase:

| Case | Before, steps (rms) | After, steps (rms) | Largest move in one blind stretch | Scan words |
|---|---|---|---|---|
| tt, seed 7 | -20 to +12 (5.7) | -2 to +3 (1.2) | 20 before, 2 after | 4,060 before, 6,812 after |
| fast, seed 7 | -29 to +20 (8.7) | -2 to +5 (1.7) | 30 before, 2 after | 11,106 before, 6,668 after |

At fast the scan now ends after four rounds instead of ten. Both slow seeds keep alpha 4, the model's
best, with no shortfall. The rests cost up to 352 words a candidate, so the tt seeds settle in 8,499
to 14,561 words where they took 5,791 to 5,955.
