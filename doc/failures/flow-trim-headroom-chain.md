# Flow: the scan's trim headroom misses setup by 5 ns at slow

## What failed

With the CDR and the scan's trim headroom in rx_dig (two intermediate RTL commits that are not in this history), the routed
layout misses setup on clk150 at the slow library corner by 4.977 and 4.949 ns, against a period
of 6.67 ns. The worst path runs from the scan's place register (scan.place) through the scan's tap
and offset, the indices of the two DFE comparators, and the headroom search into reach_lower or
reach_raise, 11.3 ns of logic in all. At fast it meets with 1.78 ns to spare. Setup repair in the
flow left the miss where it was.

## Cause

The headroom is the least room left on any lifted comparator, and the RTL finds it with one
compare after another over the fourteen comparators, each compare gated by an index match that
waits for the scan's tap and offset. Yosys keeps the written order, so this is a ripple of
fourteen compare-and-select stages behind the scan's own decode, like the loops' chains in the
note on word-clock paths longer than a period.

## Fix

In the RTL. Each comparator's room on either side depends only on its own
calibration code, a code of -m steps leaving 15 - m upward and all 15 downward, so it is formed
from that code alone. The scan's two comparator indices are registered, and the headroom is a
select at those indices in each bank and a least of four, registered again; the scan reads it only
after a test, eight or more words after its thresholds last moved. The logic bench on that commit
(outside CI) failed no case, with large_cal_code among them. The next flow run (outside CI) then
missed only the alpha lines' data checks, by 0.65 ns in the flow's repair, behind the select between
the scan's alpha and the loop's: alpha now leaves from three flops of one clock (a later
change), a word later, within the BLANK words every test waits.
