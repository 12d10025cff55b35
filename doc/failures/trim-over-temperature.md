# Comparator: trim code kept across the temperature range

## What failed

Calibration runs once after reset, so a comparator may be trimmed at one end of the temperature range and then run at the other. The offset_temperature bench searches the trim code of one mismatch sample at -40 C and reads the threshold with that code at 125 C, and then does the reverse. At ss and 1.14 V (corner slow, schematic) the worst of the 20 samples of the offset row is 9.30 mV, for a code found at -40 C and read at 125 C. The reverse direction gives at most 5.68 mV. The row offset_over_temperature (10 mV) therefore holds, but two further draws of 20 samples gave 9.98 mV and 8.91 mV, so there is practically no margin.

| Draw | Found at -40 C, read at 125 C (mV) | Found at 125 C, read at -40 C (mV) |
|---|---|---|
| project seed, 20 samples | 9.30 | 5.68 |
| seed 2, 20 samples | 9.98 | 6.90 |
| seed 3, 20 samples | 8.91 | 4.69 |

## Cause

Two effects add up, and in the worst sample they have the same sign.

- The trim step grows with temperature. Averaged over codes -8 to +8, it is 2.33 mV at -40 C and 3.27 mV at 125 C in sample 1 (ratio 0.71). A code found cold therefore over-trims when hot.
- The untrimmed offset of each sample moves with temperature by itself. Over the 20 samples the change from -40 C to 125 C has a standard deviation of 2.8 mV and reaches 5.8 mV. Sample 14 goes from -7.6 mV to -2.3 mV, and it is trimmed at code 3 when cold. Its residual at 125 C is 9.30 mV, of which about 4 mV comes from the larger step and 5 mV from the change of offset.

A trim unit is a PMOS whose gate is the integrating node and whose channel is the trim line. It adds capacitance only while it stays inverted (see Comparator: trim step too small at the slow_cold crossing). This is not the whole story, however. With ideal 0.2 fF capacitors behind ideal switches in place of the PMOS units, the step still goes from 2.99 mV to 3.87 mV (ratio 0.77). The rest is most likely the input pair, since a capacitance imbalance refers to the input through I/gm, which rises with temperature. A trim of fixed capacitance therefore reaches a ratio of about 0.8 at best, and no trim can follow the offset change of a single sample.

## What was tried

The attempts are variants of rx_comp simulated outside the project, and circuits/rx_comp.sp is unchanged. In each, the existing PMOS units stay in place, tied off as idle units, and the new units are added to the same integrating nodes. Steps are averaged over codes -8 to +8 at ss and 1.14 V for samples 1 and 14. Residuals are the worst over the same 20 samples as the row, and the resolution time is for 1 mV at ss, 1.14 V and -40 C without mismatch (comparator dynamics bench).

| Design | Step -40 C (mV) | Step 125 C (mV) | Ratio | Worst residual (mV) | 1 mV resolution (ps) |
|---|---|---|---|---|---|
| PMOS units as built | 2.33, 2.49 | 3.27, 3.49 | 0.71 | 9.30 | 811 |
| Ideal 0.2 fF capacitors and switches, for reference | 2.99, 2.99 | 3.87, 3.90 | 0.77 | 5.78 | |
| 1. NMOS units, gate on the trim line, drain and source on the integrating node, 0.42 µm wide | 2.02, 1.89 | 2.68, 2.58 | 0.75, 0.73 | 7.81 | |
| 2. Minimum cap_cmim (1.14 µm square), far plate grounded by a 0.15 µm NMOS | 27.2, 27.2 | 33.8, 34.2 | 0.80, 0.79 | not run | |
| 3. Linear 0.35 fF units, far plate grounded by a 0.15 µm NMOS | 3.15, 3.15 | 3.99, 4.03 | 0.79, 0.78 | 7.35 | 827 |

- Attempt 1 keeps a MOS capacitor, but an NMOS driven from the trim line drops out of inversion near the same integrating-node voltage as the PMOS, so the step ratio barely moves. Its lower residual comes mostly from its smaller step, which halves the rounding at calibration but leaves only about 29 mV of range at -40 C.
- Attempt 2 holds its step best, because the switch sits between the far plate and ground, where it sees the full supply on its gate whatever the integrating node does. Its step was taken between codes -1 and +1, since code 8 lies far outside the ramp. A unit at the minimum MIM width (rule MIM.a, 1.14 µm) is about 2 fF and moves the threshold eight times as far as one code should. The integrating nodes would need about eight times their capacitance to bring the step back, and the comparator is already too slow at slow_cold.
- Attempt 3 is attempt 2 with a unit of the right size. It cuts the worst residual from 9.30 mV to 7.35 mV (sample 14, found at 125 C) and on the seed 2 draw from 9.98 mV to 5.71 mV. It costs 16 ps of resolution time and 4% of the comparator energy at code 0. Its 0.35 fF unit is smaller than any kit capacitor, so it would have to be drawn as a metal fringe capacitor and taken from extraction, and its matching is not modelled.

## Status

The row held with the PMOS units (9.30 mV at 20 samples), with almost no margin. Since each comparator is calibrated on its own taps, the row is read in operation against the mismatch-free copy taken the same way (see Comparator: offset in operation beyond the row at fast), and the offset bench gives 7.88 mV at 20 samples at slow on commit 3db1fdd and 6.40 mV in the clean-clone run of 074d4a7, on the same comparator, whose offset bench searches narrower windows (from commit 513e187); what moved the worst sample by 1.5 mV between the two was not looked into. The switched linear capacitor of attempt 3 is the best candidate for the product, but it needs a drawn unit capacitor. The remaining residual of about 6 mV comes from the offset change of individual samples. A calibration repeated in operation would remove it, which no choice of trim element does.
