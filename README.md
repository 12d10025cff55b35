# gompae

gompae is the receive end of a 1.2 GBd NRZ lane that links accelerator cards over about 10 m of
passive 30 AWG twinax. It is built on IHP SG13G2 with the 1.2 V sg13_lv devices, and it takes the
lane from the pads to an 8-sample word of 3-bit codes at 150 MHz.

The front end is a two-tap partial analog equaliser made by charge sharing between interleaved
sampling capacitors, so that the shared node holds v(n) - alpha v(n-1) scaled by 1/(1+alpha). It
follows Hadji-Abdolhamid, Partial Analog Equalization and ADC Requirements in Wired Communications
(sections 3.7 and 4.2), in its charge-distribution form with a single master clock. A 3-bit flash
ADC interleaved two ways digitises the shared nodes, and a one-tap look-ahead DFE in logic finishes
the eye (Garg, A 1-Tap 40-Gbps Look-ahead Decision Feedback Equalizer in 0.18-um SiGe BiCMOS
Technology, section 1.2).

```
                           +- main hold Me + bank Be -- sep/sen -- 7 x rx_comp -- rx_enc -+
 bench TX -- channel -- rx_pad -- master --+                                                 +- rx_demux -- d[11:0] @ 300 MHz -- rx_dig
 800 mVppd  RLGC, 14 dB  ESD, 50 ohm  switch +- main hold Mo + bank Bo -- sop/son -- 7 x rx_comp -- rx_enc -+   (1:2)                     (2:1, DFE)
            AC coupled   vcm 0.3 V    (smp)         rx_ladder references (LSB 40 mV)
 bench phases ckp/ckn, ck2, ck4 -- rx_clk (master and its dummy, slave, reset and share phases, comparator clocks)
```

## Results

Each figure names the run that made it and whether it comes from the model, the schematic or an
extracted layout. Nothing is drawn yet, so no figure is from an extracted layout. The block rows
below come from the whole `.ci/run` on a clean clone of commit 5f0a2a3 (2026-12-20), with shared/
beside it and an empty HOME. That run did not end in a verdict of its own worth quoting: the lane
bench stopped at tt and at fast after its block measurements, because one threshold edge of the
trim-step run sat at the end of the search span (doc/failures/lane-threshold-span.md), so
`signoff run` ends SIGNOFF FAIL there. The whole run took 61 minutes to that verdict, with the lane runs
themselves still ahead. Commit 2c5b677 widens the span; a whole CI run of it has not been made here,
and the lane rows below come from the two runs named in them.

| Row | Limit | Figure (tt / slow / fast) | Run | Source |
|---|---|---|---|---|
| channel_loss | 14 to 14.5 dB at 600 MHz | 14.25 dB | channel bench | channel netlist |
| return_loss | at least 14 dB to 600 MHz | 18.71 / 17.93 / 18.57 dB | rl bench, real rx_th at code 7 tracking | schematic |
| alpha_error | at most 0.04 | 0.0034 / 0.0096 / 0.0039 | th bench, rx_th driven by rx_clk behind the pad, real comparators | schematic (extracted bench still owed) |
| offset | at most 10 mV, 20 mismatch samples | 2.15 / 1.85 / 2.42 mV (worst sample) | offset bench, trim search as the logic does it | schematic |
| sndr | at least 16 dB at slow | 19.99 dB at 0.90 full scale (pad 143.9 mV) | sndr bench, 128 samples of a 590.6 MHz tone, alpha 0 | schematic |
| sndr beside the row | | 16.75 / 18.59 / 19.59 dB at 0.75 / 0.80 / 0.85 full scale | make sndr-sweep at slow on commit 0d6997b's circuits | schematic |
| held common mode of the main holds | within 50 mV of vcm | 11 to 27 / 10 to 22 / 17 to 37 mV below | th bench | schematic |
| ckp to master opening | (model input) | 121.4 / 156.0 / 99.6 ps | lane bench clock run | schematic |
| in-place alpha, worst of codes and parities | (the row is held on the th bench) | 0.0015 / 0.0223 / 0.0041 from code/8, with the code held 3.5 UI ahead and the share pulses checked | lane bench alpha run | schematic |
| gain from the pad at codes 0 and 7 | (model input) | 0.937, 0.531 / 0.933, 0.514 / 0.938, 0.539 | lane bench alpha run | schematic |
| thresholds in operation at the lane's code 4 | goal: within 10 mV of (k-4) LSB | slow: worst 1.52 mV from the ladder's own LSB (37.99 mV), outer comparators at -113.3 and +113.9 mV | lane bench threshold runs | schematic |
| calibration | | every comparator flips between trim 0 and +1 at slow, so calibration keeps trim 0; trim step 3.4 to 4.1 mV, a step on ta lowers the threshold | lane bench calibration walk and trim-step runs | schematic |
| block measurements of the lane bench | (CI time) | 4,394 / 4,376 / 5,147 CPU s a corner | lane bench | schematic |
| thresholds in operation, tt, after the span fix | goal: within 10 mV of (k-4) LSB | 1.78 mV from the ladder's LSB (39.99 mV); trim step 3.9 to 4.5 mV; every trim edge closed in four runs | `signoff sim` of `lane.py blocks` at tt on commit 2c5b677 (4,438 CPU s) | schematic |
| prbs_errors, prbs_bits at slow | 0 errors, at least 127 bits | 0 errors in 129 + 129 compared bits (137 + 137 simulated, bit 0 on each path) | the whole transistor lane at slow on commit 2c5b677, with the block figures and choice of the clean-clone run (alpha 4, tap 0, trims 0, phase 45,306 ps), run outside `signoff run` | schematic |
| eye and energy at slow | | transistors 168.6 mV vertical opening, 4.51 pJ/bit | the same slow lane, even start | schematic |
| lane CPU | at most 10 CPU s a simulated UI | 8.26 CPU s a UI at slow (1,287 and 1,275 CPU s for 155 and 156 UI); at tt the same lane (alpha 4, tap 0, trims 0, phase 45,341 ps from the tt block run) had used 1,760 CPU s a run, over 11 CPU s a UI, and had not finished when this was written; fast not measured on this design | the slow lane, and the tt lane on commit 2c5b677 outside `signoff run` | schematic |
A short run proves no low error rate, and ngspice's devices are silent in transient. The rows settle,
heye and ber_20db come from the model bench, which is not written yet, and the logic's and flow's rows
have no bench yet: they stand in `signoff/pending`, with everything else not built.

## Using it

Two commands do the whole set-up on a fresh machine of this kind:

| Command | What it does |
|---|---|
| `make lane` | runs the whole transistor lane at the typical corner through `signoff sim` and prints its figures |
| `make check` | runs the unit tests, then `signoff run` on `signoff/gompae.toml`, and prints the open items |

Both install the Python packages in `requirements.txt` first, and `.ci/run` checks the tools and calls
`make check`. Two sweeps stay outside CI, and their results are kept in the documents:

| Command | What it does |
|---|---|
| `make reference` | runs every solver candidate of the lane decks against a tight reference at every corner (several CPU hours); `doc/solver_reference.md` keeps the comparison |
| `make sndr-sweep` | runs the sndr bench at slow at 0.75, 0.8, 0.85 and 0.9 of full scale |

The project needs these tools, which the machine provides: `signoff` (the project's sign-off
command), ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT`, Icarus Verilog, and Python 3 with
numpy, scipy, matplotlib and pytest. Only a last line of `SIGNOFF PASS` from `signoff run` is a
sign-off. `SIGNOFF OPEN` means that everything that failed is on the list of open items in
`signoff/pending`, which is not a sign-off.

## Layout of the project

| Folder | Contents |
|---|---|
| `circuits/` | one SPICE subcircuit a block: rx_pad, rx_th, rx_ladder, rx_comp, rx_enc, rx_demux, rx_clk; `rx_fe.sp` and `rx_top.sp` only wire them together with estimated wire loads |
| `benches/` | ngspice bench decks, the channel and bench transmitter, the lane bench script `lane.py`, the SNDR post script and the solver comparison |
| `model/` | the bit-by-bit link model in Python |
| `rtl/` | SystemVerilog: the 2:1 gearbox and the look-ahead DFE |
| `sizing/` | the gm/ID, capacitance, switch and delay sweeps of sg13_lv and their tables |
| `signoff/` | the sign-off configuration, the copy of the locked limits, and the open items |
| `tests/` | unit tests, with test inputs in `tests/cases/` and planted faults in `tests/faults/` |
| `doc/` | datasheet, design review, design failures met and plots |

## Plots

- `doc/img/channel_loss.png`: the channel's differential insertion loss (`doc/img/channel_loss.py`).
- `doc/img/eye_model.png`: the model's eye at the equaliser output at tt (`doc/img/eye_model.py`).
- `doc/img/eye_lane.png`: the shared-node samples of the even-start lane run at tt in the clean-clone
  `.ci/run` of commit f1dda5d, transistors beside the model (`doc/img/eye_lane.py` reads the `eye.json`
  that the lane bench leaves in its run folder).
