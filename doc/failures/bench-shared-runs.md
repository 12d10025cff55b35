# The model and lane benches shared their block runs

## What failed

The model and lane benches start on the same block decks at each corner (the clock deck, the four
alpha decks and the comparator noise deck). To save CI time, a signoff run simulated each of them
once, in the first bench to claim it, and the other bench copied the outcome from a folder beside
the benches' own folders. The model bench's figures then rested on simulations that the lane bench
had made, and a fault that reran one bench could read a result of the other.

## Fix

Each bench runs its own decks and writes nothing outside its own folder, and no run is kept for
later. A test runs the same deck from the model and lane folders of one run and checks that both
start ngspice and that nothing else appears in the run's folder.

## Cost

The model bench now pays for its own block decks. We ran it alone at slow with `signoff sim` on
three cores, on the schematics and the extracted rx_th of commit d5f7fed, once before and once
after the change. Both runs gave the same waveforms, byte for byte, and the same figures.

| Deck | PSP instances | Simulated | Time points | Newton iterations | CPU s |
|---|---|---|---|---|---|
| clock | 1,490 | 300 ns optran, then 10.5 ns (10.25 UI clocked) | 1,201 | 5,041 | 63 to 78 |
| alpha, each of four | 1,490 | 300 ns optran, then 22.6 ns (24.7 UI clocked) | 2,702 | 10,557 | 129 to 169 |
| noise | 108 | 1.2 ns, one AC point and a noise sweep | | | 2 to 3 |

- The bench took 690 CPU s and 4.9 minutes before the change and 763 CPU s and 5.6 minutes after
  it. The decks are the same, so the difference is the load that other simulations put on the
  machine.
- The clock deck runs first because the alpha decks place their levels on its master opening. The
  four alpha decks and the noise deck then run side by side, and the two trainings take about 15 s.
- Matrix load is 85 to 91% of each run, 7.1 us for each PSP instance in each iteration on a quiet
  machine and up to 11 us on a busy one.
- Every deck pays the same start, 933 iterations of the `optran` and about 300 for the 2 ns before
  the first phase edge. That start is a quarter of the clock deck and an eighth of each alpha deck,
  13% of the bench's iterations.

Every deck of the model bench feeds one of its figures. The aperture, alpha, gain and noise are all
model inputs, and training needs every alpha code on both parities. Before the change the lane bench
claimed these decks first and the model bench spent no CPU on them. After the change the model bench
adds about 2,200 CPU s to a CI run, from 690 CPU s at slow scaled to tt and fast by the block decks'
CPU a UI in the solver reference (about 1.09 times slow).
