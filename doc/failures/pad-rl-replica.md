# A light track-and-hold replica hid 5 dB of return loss

## Cause
A replica with a w=10u master switch into 345 fF reads 24.7 dB at tt and 22.8 dB at slow. The master drawn in rx_th is w=64u with 16 fingers, about 27 ohm at slow, so the holds behind it load the pad far more directly.

## Fix
The rl bench first carried a heavier replica of rx_th (a 64u master, a 14u slave and seven 2u bank switches) and read 20.1, 19.3 and 19.7 dB at tt, slow and fast. That replica fell behind rx_th itself, which has an 80u master, a 20u slave and 3u bank switches, so the bench now instantiates rx_th in its heaviest tracking state with static gate levels: the master on and its dummies off, Me and all seven units of Be (code 7) tracking, Mo and Bo holding, and seven comparator input gates with their wire on each shared node. It reads 18.7, 17.9 and 18.6 dB at tt, slow and fast (schematic). With 1.2 pF placed right behind the master the figure was still 15.6 dB at slow.
