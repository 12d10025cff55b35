# Comparator: each decision shifted the next threshold

On a slow ramp at the input of rx_comp the decisions did not change once. They alternated over a band of input before they settled, and at zero input inside that band they alternated from one cycle to the next. The band was 1.5 mV wide at tt and 3.0 to 3.8 mV at slow (offset bench, schematic, four mismatch samples at each corner). So a decision of 1 lowered the next threshold by half the band, and a decision of 0 raised it. The held inputs carried under a microvolt of it, so the memory was inside the comparator.

It also flattered the comparator dynamics bench, whose input changes sign every cycle, so the memory helped every decision. Its 1 mV resolution time at slow was 658 ps with the memory and is 703 ps without it.

The first draft of the offset bench took the threshold at the first changed decision of a one-way ramp. That reads an edge of the band, so the two codes around zero input seemed 2.6 mV apart at tt where the step is 3.8 mV. A walk that stops at the first changed decision can also stop a code early or late.

## Cause

The latch source nodes sa and sb, between the cross-coupled NMOS and the integrating-node NMOS, float during reset. They recharge through the cross-coupled pair only in subthreshold, and at the end of reset at tt they still differed by 7 mV, with the sign of the last decision.

## Fix

A 0.5u/0.13u PMOS gated by the clock shorts sa to sb during reset. At tt, slow and fast the band is now at most 0.25 mV, which is one step of the bench's ramp (20 mismatch samples at each). At the crossed corner slow_cold (ss, 1.14 V, -40 C) it is still 0.5 to 1.5 mV wide (20 samples). There sa and sb sit near 0.61 V at the end of reset, so the PMOS has barely more than its threshold across it, and they still end reset 9 mV apart. Precharging sa and sb to vdd would reset them at every corner but adds swing to the latch's start, which the resolution time at slow cannot spare, so it was not tried. The offset bench still takes the threshold as the middle of any band, from the first and the last changed decision of each ramp. After the walk it measures neighbouring codes until two adjacent codes straddle zero input, and keeps the nearer one.
