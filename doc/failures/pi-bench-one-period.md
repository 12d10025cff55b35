# PI bench: one period a code read the code before it

## What failed

With the code moved once a period and every rising edge of ck read at the code the register took
one edge earlier, tt gave a DNL of 0.97 steps and a step of 0.4 ps from code 31 to 32 (fast: 0.51
and 6.8 ps). The same code read 10 ps apart on the way up and on the way down (code 31: 34.0 and
43.9 ps past the 0 degree edge), so the curve depended on the code before it.

## Cause

At tt the shaped phases of that version did not reach the rails within a half period (0.13 to
1.07 V at code 0), so each edge starts from where the last one ended. The edge right after a
change still carries part of the old code, most of all at a quadrant change, where the last
cell's node takes a new input phase.

## Fix

The bench holds every code for two periods and `benches/pi.py` reads the last rising edge of each
hold, formed at least one edge after the code arrived. The spread of one code between the two
passes fell to 0.8 ps at tt and 0.02 ps at fast, and DNL to 0.48 and 0.49 steps (with the shape
driver cut to 1.35u at the same time). The logic holds a code for at least a clk150 period (eight
periods of ck), so it sees the settled curve. The bench prints the spread as `code_spread_ps`.
The first code of each quadrant later needed a longer hold (pi-last-node-memory).
