# The model trimmed where the chip cannot

## What failed

The lane's trims came from the model's thresholds in operation, rounded to the nearest trim step, and
stayed at zero because the trim step and sign were never measured. A model that trims on thresholds
in operation settles on codes that the chip's own calibration never reaches, because calibration
runs with `cal` high, holds at `vcm` and references at `vmid`, and sees neither the reference shrink
at the held common mode nor kickback.

## Fix

The lane bench measures each comparator's threshold in calibration by walking its trim over the
whole range with `cal` high, one code a comparator clock, and reads the code where its decision
flips. The trim step and sign come from the thresholds in operation at trim 0 and at twelve steps.
`model.link.calibrate` then walks as the logic does, from code 0 until the majority reverses, and
keeps the code nearer an even split. A noiseless transient gives only the flip code, so the threshold
in calibration was first taken midway between the two codes, which made every comparator a tie in
the model; it is now read from the latch's starting imbalance, interpolated between the two codes
(Lane bench: thresholds in operation beyond the goal at fast). The model and the lane then decide on the thresholds in operation with
those trims, and the lane bench measures them again with the trims applied.
