# Comparator: trim step too small at the slow_cold crossing

At the crossed corner slow_cold (ss, 1.14 V, -40 C) the trim step of rx_comp is 2.40 mV up and 2.38 mV down, and codes +15 and -15 reach only +35.4 and -36.5 mV (comparator threshold bench, schematic). The gompae architecture (Budgets, comparator offset) asks for 4 mV at tt within 30% over corners and a range of 60 mV either way.

| Corner | Step up (mV) | Step down (mV) | Code +15 (mV) | Code -15 (mV) |
|---|---|---|---|---|
| tt | 3.77 | 3.74 | 56.3 | -56.3 |
| slow | 3.31 | 3.37 | 49.9 | -50.2 |
| fast | 4.38 | 4.36 | 65.5 | -65.5 |
| slow_cold | 2.40 | 2.38 | 35.4 | -36.5 |
| slow_bcs | 3.35 | 3.34 | 50.1 | -50.2 |
| fast_hot_low | 4.31 | 4.35 | 64.4 | -65.4 |
| fast_wcs | 4.37 | 4.35 | 65.4 | -65.4 |

Every row is with sa and sb shorted in reset, which moved no step by more than 0.1 mV.

## Cause

A trim unit is a PMOS whose gate is the integrating node and whose channel is the trim line. It adds capacitance only while its channel is inverted, that is while the integrating node stays more than a threshold below the line. At ss, -40 C and 1.14 V the PMOS threshold is at its highest and the supply at its lowest, so the units drop out earliest in the integration. The input pair also runs at its highest gm/ID there, which shrinks the threshold shift for a given imbalance. The two effects were not separated.

## Status

Not mended. Scaling the units cannot help, since the step spans 1.8x from slow_cold to fast and that budget allows 1.86x in all, centred on 4 mV at tt. With the pre-trim spread seen in the offset bench at tt (trim codes -5 to +5 over 20 samples, about 12 mV sigma) the slow_cold range still covers about 3 sigma. A trim element that does not rely on inversion, such as switched MIM units, would hold the step over corners at the cost of switches on the integrating nodes.
