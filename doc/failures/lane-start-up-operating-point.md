# A front-end deck finds no operating point at fast

## What failed

In a clean-clone run after a substrate tie was added beside each slave switch of rx_th, the lane and
model benches stopped at fast: the front-end deck alpha6 (codes 6 and 7) found no operating point in
its start-up transient (`optran`, 300 ns in 1 ns steps). ngspice reported a singular matrix at the
internal node of a termination resistor of rx_pad, then "Timestep too small; initial timepoint:
trouble with" an ESD diode of rx_pad, with every node NaN. The same deck on the extraction before the
ties converged; the two extractions differ only in 14 wiring capacitances, by at most 0.5 fF.

## Cause

The start-up transient begins from every node at zero but the biases the deck sets, and Newton's
method at its initial timepoint diverges or not with the smallest change in the circuit: the deck
failed the same way with Sparse in place of KLU and with the supply ramped over 10 ns. It is a
property of the start, not of the circuit: the same deck ran in 0.5 ns and in 2 ns steps.

## Fix

A front-end deck whose start-up transient finds no operating point runs again in 2 ns steps, then in
0.5 ns steps (`START_STEPS` in `benches/lane.py`); the failed log is kept beside it as
`NAME.startSTEP.log`, the lane log says so, and the CPU time of every attempt counts. Run by hand on
that deck at fast, the 0.5 and 2 ns starts gave waveforms that agree within 0.05 mV on the shared nodes
from 3 ns on and to the digit from 6 ns, before the first sample that any figure reads. Setting vdd in
the `.ic` also converged, but moved the shared nodes by up to 124 mV in the first 6 ns and 4 mV after,
so it is not used. The whole lane's 3 ns start keeps its one step, since no other step was compared
on it.
