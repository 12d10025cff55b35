# A light track-and-hold replica hid 5 dB of return loss

## Cause
A replica with a w=10u master switch into 345 fF reads 24.7 dB at tt and 22.8 dB at slow. The master drawn in rx_th is w=64u with 16 fingers, about 27 ohm at slow, so the holds behind it load the pad far more directly.

## Fix
The rl bench now carries a replica of rx_th in its heaviest tracking state: the 64u master, Me through its 14u slave, all seven units of Be (code 7) through their switches, and Mo and Bo behind switches that are off. It reads 20.1, 19.3 and 19.7 dB at tt, slow and fast. With 1.2 pF placed right behind the master the figure is still 15.6 dB at slow.
