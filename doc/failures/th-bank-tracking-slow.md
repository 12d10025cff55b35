# Bank tracking too slow at the slow corner

## Cause
The first cut had a 64u master, a 14u slave and 2u track switches per bank slice. With code 7 the master carries the main hold, the whole bank and the track node, about 790 fF per side at slow, and the signal side of a 100 mV step sits at 0.35 V, where the switches are 20% weaker than at 0.30 V. `benches/blocks/th_track.sp` at slow gave a bank time constant of 88 ps against the 75 ps of the budget, and the main hold, which the bank pulls back towards vcm when it starts to track 413 ps before the instant, ended its window 0.87% short.

## Fix
The master is 80u, the slave 20u and every slice track switch 3u. The same bench now gives 72 to 76 ps and about 0.4% at slow. A 96u master would gain 3 ps more, but it lowers the held common mode by a further 20 mV, so it was not taken.
