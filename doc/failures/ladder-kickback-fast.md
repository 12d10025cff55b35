# Ladder kickback close to 1 mV at the fast corner

## Cause
With 7.8 pF of cap_cmim on each tap the kickback of one bank (two reference gates with their channel stepped by vdd) left 0.92 mV on the taps 200 ps later at fast, where cap_bcs is 10% low. The tap time constant (12 to 15 ns) is far too long for resistance to help, so the decoupling alone sets the step.

## Fix
Each tap now has 9.6 pF (four w=40u, l=40u units), which gives 0.61, 0.50 and 0.75 mV at tt, slow and fast.
