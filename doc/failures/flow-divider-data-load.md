# Flow: global placement stopped on the divider's net

## What failed

With the CDR in rx_dig (an intermediate RTL whose commit is not in this history) the flow bench stopped in timing-driven global
placement, two minutes into the run:

    [WARNING ODB-1211] InsertBufferBeforeLoads: Load pin 'gear.clk150_drive.driver/A' is dont_touch.
    [ERROR RSZ-3006] Failed to insert buffer before loads for net gear.clk150_drive.a

## Cause

The gearbox's pair now loads on the divider's state rather than on clk150, so the divider's register
drives the 24 enables of the pair as well as the word clock's kit buffer. Synthesis buffers the
enables, floorplan removes those buffers, and the divider's net is left with 26 loads. The resizer
splits a net that wide by moving groups of loads behind new buffers. The group it picked held the
input of the clock buffer, which the flow keeps as drawn (dont_touch) because clk150's generated
clock sits on its output, and the resizer stops the run rather than skip that load.

## Fix

Before the floorplan the flow puts a kit buffer (sg13g2_buf_4, kept) between the divider's register
and every load other than the clock buffer, the divider's own feedback among them. The divider's
net then has two loads, and the resizer is free to split the data buffer's net. Global placement
then ran through.
