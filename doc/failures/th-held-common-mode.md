# Held common mode well below vcm

## Cause
The master switch turns off with 80u of NMOS overlap and channel on the track node, and no phase rises at the sampling instant that a dummy switch could use. Its charge lands on the track node, the main hold and the selected bank units together, so the held common mode drops by 100 to 170 mV, and by more at code 0 than at code 7, since the bank then adds no capacitance. The slave adds about 12 mV. The drop is common to both sides and to the main hold and the bank, so alpha does not move, and its signal-dependent part raises the gain by 3 to 6%.

## Fix
Not fixed in rx_th. The master was held at 80u rather than 96u to keep 20 mV of the drop. `benches/th.sp` prints the held common mode of every code (`common_mode_c<k>`), and it differs from the vcm that calibration uses while `cal` holds the main holds in reset. Two changes outside rx_th would remove most of it: a complementary master phase for half-size dummy switches, or tracking every bank unit whatever the code, which makes the drop the same for every code.
