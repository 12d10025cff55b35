# Clock: power over its allocation

## What failed

The energy budget gives rx_clk with its switch drive 2.4 mW at tt. `benches/blocks/clk_timing.sp` at alpha 7 reads 4.8 pJ per 1.2 GHz cycle, 5.7 mW at tt (5.0 mW at slow, 6.6 mW at fast).

## Cause

The loads themselves add only 0.85 pJ a cycle. With every output unloaded, the same deck reads 3.9 pJ a cycle (4.7 mW), so most of the energy goes into rx_clk's own gates. Those gates are large because every switch gate needs an edge of about 60 ps at slow on 20 to 210 fF of load, with one UI for the whole sequence. Trimming the pre-drivers by about a third saved only 14% and pushed edges at slow past 70 ps. The smaller loads of the plan bring it to 5.4 mW.

## Status

Not fixed. The lane's front-end energy is still well inside the specification's 16 pJ/bit, at about 4.8 pJ/bit for rx_clk. The other blocks' allocations total 1.6 mW.
