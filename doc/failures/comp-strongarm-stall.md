# Comparator: PMOS StrongARM latch stalls at mid-rail

The first rx_comp was a StrongARM turned upside down: PMOS tail and pairs, integrating nodes and outputs reset to vss, and a cross-coupled PMOS pair whose sources sat on the integrating nodes. At tt a 1 mV input took 380 ps from the clock edge to a 0.6 V output split, and at slow it did not resolve within the pulse. A 100 mV input still needed 290 ps at slow.

## Cause

The latch PMOS start with their sources at vss and their bodies at vdd, so they conduct only once the integrating nodes are well above |Vtp|. By then the tail current has charged those nodes almost to vdd and no longer flows through the latch. The outputs reach the static trip point of the cross-coupled inverters (about 0.55 V) together and regenerate there with the small overdrive that 1.14 V leaves above two thresholds. A bare latch of these devices has a time constant of 25 ps at tt and 37 ps at slow. Tying the latch PMOS bodies to their sources, dropping the integrating-node reset and widening the latch did not change this.

## Fix

We changed to a two-stage latch-type comparator that keeps the PMOS input pairs. The pairs integrate onto da and db, and these nodes hand the decision to an NMOS-PMOS latch whose outputs start at vdd, so the latch NMOS regenerate with their gates near the supply.
