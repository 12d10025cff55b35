# CDR with no timing information on the 3 m cable

## What failed

On the 3 m cable (converge_short, tt) the CDR ended at phase codes +22, +19 and +14 on seeds 7, 11
and 23, where the model's widest margin at the trained codes lies at +11 steps. At those codes the
model's margin is 111.5, 163.0 and 218.8 mV against 226.4, 225.0 and 224.9 mV at the widest, and the
CDR reads locked.

## Cause

Nearly every sample on that cable lies beyond the outer comparators, so the code is 0 or 7 and
y(n) = 7 d(n). Every term y(n) d(n-1) - y(n-1) d(n) is then zero, and only samples near a crossing,
where the code is not at full scale, tell the detector anything. The error sum of a window stays
near zero over a wide range of phase, so the lock detector's windows are quiet and the phase stays
wherever those few samples leave it.

## Status

Open. The training locks with no bit error.

With the rests between the scan's edge tests and KI_SHIFT 3 the CDR holds 0.868 to 0.872 UI on all
three seeds, where the model's margin at the trained codes is 77.9 to 80.8 mV against 224.9 to
226.4 mV at 0.672 UI. Before those changes it held 0.785 to 0.851 UI with 102.7 to 174.5 mV, in the
same logic bench. Neither position comes from timing information, and both lie far from the best.
