# Short lossy ladder leaves 50 ohm

## What failed

The first channel put the whole 10 m of loss into a short RLGC ladder behind the lossless line, in the usual arrangement: skin-effect R-L branches in the series arm and dielectric R-C branches in the shunt arm. The ladder carried 0.5 ns to 5 ns of the 45 ns delay, so that the transient stays cheap.

An ABCD calculation of that cascade, with the same loss per metre as a full-length line, gave these figures at 600 MHz and for a one-UI pulse:

| Ladder delay | Loss at 600 MHz | First post-cursor |
|---|---|---|
| full 45 ns line | 14.25 dB | 39.6% |
| 5 ns | 13.76 dB | 38.5% |
| 1 ns | 12.28 dB | 33.1% |
| 0.5 ns | 11.49 dB | 27.8% |

## Cause

Compressing the delay shrinks the ladder's inductance but not its resistance. Below a few hundred megahertz R is then larger than wL, the ladder's impedance moves well away from 50 ohm, and the attenuation no longer follows R/(2 Z0). Scaling the loss up to meet 14 dB at 600 MHz would only have hidden the wrong shape, which sets the cursors that the equaliser is designed against.

## Fix

The loss is split equally between the two arms (R/L = G/C, the distortionless condition), with one fitted network of R-L branches in series and its dual of R-C branches in shunt. The ladder's impedance is then 50 ohm at every frequency, and its attenuation is the fitted one whatever delay the ladder carries. With 10 sections of 20 ps the pulse response lies within about 1% of a 100-section ladder, the loss is 14.25 dB at 600 MHz, and the first post-cursor is 39.7%.
