# Comparator: reference differential came out 17% small

With the reference pair fed through the cal series switches, comparator 1 (reference -120 mV) switched at -100 mV and comparator 7 at +99 mV at every corner.

## Cause

The reference gates rp and rn carry only their own gate and the switch junctions, a few femtofarads behind about 2 kohm. The tail node jumps by several hundred millivolts when the tail turns on and lifts both reference gates through Cgs, while the signal gates sit on 300 fF holds and barely move. The reference pair then runs at a lower current and a lower gm than the signal pair, so its differential counts for less.

## Fix

Each reference gate carries a 4u/2u PMOS capacitor to vdd (about 90 fF). The thresholds for a reference of -120, +40 and +120 mV now fall within 3.3 mV of the reference at every corner.
