# DFE tap limited to positive values

## Cause
The first search let the DFE tap run from 0 to 3 LSB. Above alpha code 5 the PAE over-cancels the first post-cursor on the 14 dB channel (about -30 mV at code 6 and -38 mV at code 7, tt), so the tap loop pushes into its end stop at 0. The error sign then carries no alpha information, the alpha update is +1/127, and alpha creeps to 7 and stays there pushing outward.

## Fix
The model's DFE takes a signed tap from -3 to 3 LSB, with the same rule (code > 3.5 + tap after a 1, code > 3.5 - tap after a 0). With it the tap settles at -1 at codes 6 and 7, the alpha update at code 7 is -0.61, and the margin there rises from 21 mV to 43 mV. The DFE in the logic must take the tap as a signed number for the loops to turn back.
