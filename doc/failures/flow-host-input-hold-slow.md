# Flow: a host input missed hold at slow by 5 ps

## What failed

With the CDR in rx_dig (an intermediate RTL whose commit is not in this history) the routed layout missed hold at the slow library
corner by 0.005 ns, from reg_wdata[0] through its input buffer and a select into a calibration code
register (calibration.codes[15]). Every other hold and removal check passed, and the fast corner
kept 0.064 ns.

## Cause

The host launches reg_wdata on clk150 as it leaves the port, about 1.1 ns ahead of the clock at the
register leaves at slow, so the path needs about 0.9 ns of its own delay. The flow's last hold
repair runs on global routes, where this path still had more than the 0.05 ns margin, and the
detailed routes' extracted load moved it below zero. The flow's repair also stalled on the word
register's clk300 to clk150 paths, whose hold misses come from mixing the two corners' latencies
in one session and which the bench, timing one corner at a time, does not see.

## Fix

HOLD_SLACK_MARGIN is 0.10 ns. With the RTL of the alpha lines' data checks the worst hold slack is then 0.100 ns at slow
and 0.106 ns at fast.
