# C_P above 15% of the main hold

## Cause
The switches that meet the tracking and share budgets at slow leave about 29 fF of junction and overlap on each shared node (a 20u slave, a 3u reset and seven 3u share drains). The seven comparator gates add 19 fF at tt and the wire 10 fF (4 fF inside rx_th, 6 fF to the comparators in the lane top). Against 306 fF of MIM that is 58 fF, or 19%. The junction part grows with the hold, because the switches must grow with it to keep their time constants, so 15% would need a main hold above 500 fF and a master and clock drive to match.

## Fix
The hold stays at eight 5u x 5u MIM units. Each bank slice carries the same switches scaled to its weight, so the junction part of C_P is copied by construction, and a PMOS replica stands in for its share of the comparator gates and wire. The static ratio of eight slices to the main node then moves from 1.015 at slow to 1.000 at fast, about +/-0.007 of alpha at code 7 around the midpoint, and `benches/th.sp` reads a worst error of 0.0063 over all codes and corners.
