# Alpha loop blind at a fixed data level

## Cause
The sign-sign error compares the DFE output with a data level on the codes, so for a one it only tells whether the sample fell above or below one comparator threshold. When every one falls on the same side, sign(e(n)) is just +d(n) or -d(n), and the mean alpha update is the PRBS7 correlation of d(n) with d(n-2), 1/127 in size. With the level below the ones this drift lowers alpha and corrects itself. With the level above them it raises alpha, the ones fall further and alpha runs into code 7.

On the 14 dB channel at tt, with plan block figures and a level of 2 LSB (80 mV), codes 4 to 6 are nearly blind (mean update under 0.02). The loop wanders among them, which costs up to 28 mV of the 76 mV margin but no errors. On a 20 dB cable (14 channel sections) the ones sit below 80 mV from code 5 up, and alpha runs to 7, where the margin drops from 43 mV to 16 mV.

## Fix
The level stays one register value of 2 LSB, chosen on the specification's 14 dB channel, where the update changes sign once (between codes 5 and 6). `model.search.lms_survey` gives the update at every code and `blind_codes` lists the blind ones, so that a corner or channel that runs away is reported. A level of 1 LSB turns once at code 5 on the 20 dB cable. A data level that adapts by itself would remove the runaway, but the logic holds it fixed.
