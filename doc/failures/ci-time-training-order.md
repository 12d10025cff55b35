# CI ran past its budget once the lane trained on measured thresholds

## What failed

The clean-clone `.ci/run` of commit 8299135 was stopped after 52 minutes. Its block benches had ended
after 31 minutes, but the fast corner's lane bench had not yet started its lane runs, and the model
bench and the share-crossing fault were still to come. From the progress of the runs it would have
ended after about 95 minutes, against the 60 that the plan allows and the 120 of CI.

## Cause

The lane bench measured the thresholds in operation and the trim steps (four to six runs of about
480 CPU s at fast), then trained the logic on that model, then ran the two lanes, one after the
other. The logic then chose alpha 5 at tt and 3 at slow with trims of +1 on about half of the
comparators, so the thresholds were searched a third time with those codes beside the lane runs,
for about 1,600 CPU s a corner. The model bench also walked the calibration at every corner, and the
share-crossing fault reruns that bench at every corner.

## Fix

The lane bench trains first, on a model with the measured thresholds in calibration and the plan's
thresholds in operation and trim step, and runs the lanes on those codes at once. Beside them it
searches the thresholds with the logic's own trims at the logic's alpha code and the trim steps,
so the thresholds at trim 0 follow from those two sweeps, then trains again on the measured model
and prints whether the codes agree. The model bench skips the calibration walk. The training on the
measured thresholds before the lane runs stays open in `signoff/pending`.
