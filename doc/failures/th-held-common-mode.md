# Held common mode well below vcm

## Cause
The master switch turns off with 80u of NMOS overlap and channel on the track node. Its charge lands on the track node, the main hold and the selected bank units together, so the held common mode dropped by 100 to 170 mV, and by more at code 0 than at code 7, since the bank then adds no capacitance. The slave adds about 12 mV. The drop is common to both sides and to the main hold and the bank, so alpha does not move, but the comparators see their references shrink at the low common mode and the outer thresholds fell to 0.7 to 0.9 of their reference, which calibration cannot see.

## Fix
Each side has a 40u master dummy (`xmdp`, `xmdn`) with source and drain on the track node, gated by `smpn`. rx_clk drives `smpn` from `smp` through one inverter, so the dummy turns on only once the master is off and takes its channel charge from the track node, the main hold and the bank units that are still joined to it. Turned on any earlier, the dummy would draw its charge through the master from the pad and cancel nothing. It turns off again after the master has closed, so that charge goes back to the pad.

In place (`benches/th.sp`, schematic) the held common mode of both main holds now lies 11 to 18 mV below vcm at code 0 and 22 to 37 mV below at code 7, over tt, slow and fast. It grows with the code, since the bank units come into the share with a common mode of their own below vcm.
