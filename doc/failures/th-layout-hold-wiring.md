# The drawn rx_th put 60 fF of wiring on each main hold and moved alpha 7.6% low

## Cause
The schematic carried 4 fF of estimated wire on each hold node and 0.5 fF on each bank plate. The
first drawing of `layout/rx_th.py` joins the eight main-hold units of a node by a Metal2 bus that runs
past all fifteen columns, about 105 um, and Magic's capacitance extraction (`signoff extract`) gave
58 to 60 fF on sep, sen, sop and son. Three faults were found in that extraction:

- The bus stack put sep between trkn and tbo<0> and sen between vss and trkp: sep took 13.75 fF from
  trkn and 12.86 fF from tbo<0>, which sen did not have, so a gate edge of the bank would have
  reached one side of the held pair only.
- With the two halves 0.5 um apart, their facing rows of MIM units coupled sen to sop by 3.3 fF.
- With each hold bus between two vss lines (sep to son 60.9 to 61.2 fF) and every bank plate given a
  Metal2 segment of the same line between the same shields (7.4 fF a plate, one eighth of a hold
  node's wiring), the th bench on the extraction still read alpha 7.6% low at tt (code 1 0.1155,
  code 2 0.2308, code 3 0.3493, code 4 0.4732) and about 6.3% and 7.3% low at slow and fast on
  code 1. The main node behaves as if it carried about 30 fF more than its wiring over the plates'
  share; the coupling of each hold node to the plates that do not share at a given code (about 9.7 fF)
  and to the track nodes (about 3.3 fF) are in it, and the rest was not separated.

## Fix
Each hold bus runs between two vss lines, with the stack symmetric about its middle, and the halves
are 46 um apart (sen to sop 0.8 fF). Each bank plate carries two replica segments, one in each of two
rows of the stack, each between vss lines like the hold bus, and their length was trimmed in place
with the th bench on the extraction, as the pmos replica had been on the schematic: plate wiring
5.33 fF (no segment) gave code 1 0.1116, 10.25 fF (two 10.5 um segments) 0.1217, and 11.6 fF (two
13.3 um segments) gives 0.1245 / 0.1258 / 0.1250 even at tt / slow / fast. The segments track the
hold bus's metal over the corners, where more pmos gate would not.

# The drawn bank gate lines coupled to each other and froze the four-unit slices late

## Cause
In the first bus stack the six bank gate lines of a half ran side by side, 0.4 um apart over up to
100 um: neighbours coupled 12.7 fF (tbo<2> to she<0> among them), so a share edge of one bit reached
the track gate of another. With shields between them the lines still carry 17.5, 28 and 39 fF of
wiring (bits 0, 1, 2) where the schematic had none, and rx_clk's bank track drivers had been sized to
the switch gates alone. The th bench on the extraction read the four-unit slices 3 to 4.5% high
(code 4: 0.508 / 0.517 / 0.512 even at tt / slow / fast, codes 1 and 2 within 0.002 of code/8): bit
2's line froze later than the main hold, the reverse of the early freeze of the design review's R22.

## Fix
Each gate line lies between two vss lines (neighbour coupling at most 1.3 fF, within one slice) and
starts at its first slice. Sizing every bank track driver to its drawn load at the main hold driver's
2.5 fF per um of NMOS (30, 22 and 16 um) loaded the pre-driver that they share with the other main
hold, and code 7, which uses all three, fell to 0.783 / 0.819 / 0.766 even (alpha_error 0.092 /
0.056 / 0.109). Only bit 2's driver is sized up instead (NMOS and PMOS 14 and 16 um to 20 um): the
th bench on the extraction then reads alpha_error 0.0099 / 0.0284 / 0.0140 at tt / slow / fast, where
the old drivers read 0.0180 / 0.0368 / 0.0224.

# With the kit's cells extracted, rx_clk reads code 7 low at fast

## Cause
rx_th's own configuration (kind analog) simulates the kit's standard cells inside rx_clk from their
extracted layouts, where the receiver's configuration takes the kit's SPICE. On the same extracted
rx_th the th bench then reads alpha_error 0.0149 / 0.0245 / 0.0424 at tt / slow / fast against
0.0099 / 0.0284 / 0.0140, with code 7 at 0.833 against 0.887 at fast and the loss growing with the
number of bank bits in use, as when every bank track driver was sized up: the cells' wiring moves the
share against the freeze.

## Not fixed yet
Share drivers twice as large (bit 2 rx_clk_inv32, bits 1 and 0 sg13g2_inv_16) read code 4 at 0.347 at
fast in that configuration, and half as large (sg13g2_inv_8 and inv_4) code 2 at 0.207; both runs were
stopped after those codes. The row stands open as rx_th:spec:alpha_error; the next step is to time the
share from the frozen sense (all track lines low) rather than from the track pre-driver.
