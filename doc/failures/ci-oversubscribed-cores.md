# CI put several runs on every core, and each ran up to twice its own CPU time

## What failed

signoff hands one core to each bench run and kept twelve going on the 8 cores, with rx_th's own
configuration three more beside them. The lane bench starts up to six ngspice runs at once, the
model bench five, the logic bench four Icarus processes and the flow routes on four threads, none of
which signoff sees. So up to 40 tasks were runnable at once, and every simulation paid for the
caches that the others took from it between its time slices. The clean-clone run of the CDR's
commit took 99 minutes and 41,980 CPU s for work that takes about 23,000 CPU s on a quiet machine:

| Run | Quiet machine (`signoff sim`, one bench or a few) | In that CI run |
|---|---|---|
| lane runs at tt, CPU s a simulated UI | 4.27 | 7.34 |
| th bench at tt, CPU s | 368 | 714 |

The same clock deck of the lane bench, started N times at once on the 8 cores:

| Runs at once | CPU s each | Wall s |
|---|---|---|
| 1 | 41.2 | 41 |
| 8 | 43.4 to 45.8 | 46 |
| 14 | 52.3 to 56.4 | 90 to 97 |

In runs finished in the 41 s that one takes alone, fourteen at once give 6.1 and eight give 7.2, and
each of the fourteen costs 31% more CPU.

## Fix

Every simulation that the lane, model and logic benches start waits until the machine has a core to
spare: until the tasks runnable on it, read from /proc/loadavg, number fewer than its cores
(benches/cores.py). The count holds every process and thread on the machine, the deck benches that
signoff starts itself and the flow's threads among them. One lock file lets one run start at a time,
and it holds the lock until its process has joined the count. signoff keeps one bench a core again,
and rx_th's configuration two runs.

In the clean-clone run of dadb3e6 (49 minutes) the deck benches and the flow took most cores in the
first 20 minutes, the lane benches' threshold stages ran late, and only 2 to 4 cores were busy in the
last 10 minutes. The lane bench's runs may therefore start with two more tasks runnable than cores,
so that its chain starts early, and the other benches' runs wait for a core below the count. The
clean-clone run of 3d066ea took 45 minutes with it, and its model benches, whose runs then waited
behind the lane's, finished last.

The tap-sign and phase-detector faults no longer rerun the whole logic bench (about 700 CPU s each)
but three of its cases, which both faults fail, through a command that signoff also runs once on a
clean copy.

## Cost

A start waits up to half a second after a core frees, and holds the lock 0.3 s (ngspice) or 2 s
(Icarus under cocotb, which starts it from a thread). A bench whose runs wait longer takes longer
on the clock: the logic bench's time-out went from 30 to 45 minutes for that reason.
