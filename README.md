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
 800 mVppd  RLGC, 14 dB  ESD, 50 ohm  switch +- main hold Mo + bank Bo -- sop/son -- 7 x rx_comp -- rx_enc -+   (1:2)                     (2:1, DFE, training)
            AC coupled   vcm 0.3 V    (smp)         rx_ladder references (LSB 40 mV)
 bench phases ckp/ckn, ck2, ck4 -- rx_clk (master and its dummy, slave, reset and share phases, comparator clocks)
```

## Training

The logic trains the receiver by itself after reset, and the datasheet gives its sequence, ports
and registers. The model bench and the lane bench both measure the blocks at their corner through
the netlists that signoff hands them: the delay from ckp to the master opening, the realised alpha
and gain of every code on both parities, the calibration walk of every comparator and the
comparator noise. They build the model on those figures and run rx_dig in Icarus through cocotb
against the model's front end (`model/plant.py`), which answers the logic's alpha, cal, sel and trim
lines a word at a time with each comparator's own noise.

In the lane bench the model calibrates on each comparator's measured threshold in calibration and
decides on the plan's thresholds in operation with the plan's trim step. The bench then runs the
whole transistor lane twice on the alpha code, the tap and the 112 trim lines that rx_dig holds after
training, and passes the codes through the DFE RTL at the logic's tap and at each neighbouring tap
where the model predicts an open eye. Beside the lane runs it measures the thresholds in operation
with the logic's trims and the trim steps at the logic's alpha code, trains the logic again on the
model with them, and prints whether that training gives the same codes. The model bench skips the
calibration walk and prints the thresholds in calibration and the trim sign as defaults, because the
share-crossing fault reruns it at every corner. The sampling phase is the model's eye centre,
because the CDR is a later step.

## Results

Each figure names the run that made it and whether it comes from the model, the schematic or an
extracted layout. Nothing is drawn yet, so no figure is from an extracted layout. Unless a row says
otherwise, the figures come from the whole `.ci/run` on a clean clone of commit ed8fe7b (2026-12-20), with
shared/ beside it and an empty HOME. It ended SIGNOFF OPEN after 57 minutes of CI wall time: every row
with a bench was met at every corner it holds, and what stays open is listed in `signoff/pending`.

| Row | Limit | Figure (tt / slow / fast) | Run | Source |
|---|---|---|---|---|
| channel_loss | 14 to 14.5 dB at 600 MHz | 14.25 dB | channel bench | channel netlist |
| return_loss | at least 14 dB to 600 MHz | 18.71 / 17.93 / 18.57 dB | rl bench, real rx_th at code 7 tracking | schematic |
| alpha_error | at most 0.04 | 0.0034 / 0.0092 / 0.0039 | th bench, rx_th driven by rx_clk behind the pad, real comparators | schematic (extracted bench still owed) |
| offset | at most 10 mV, 20 mismatch samples | 2.15 / 1.85 / 2.42 mV (worst sample) | offset bench, trim search as the logic does it | schematic |
| sndr | at least 16 dB at slow | 19.99 dB at 0.90 full scale | sndr bench, 128 samples of a 590.6 MHz tone, alpha 0 | schematic |
| prbs_errors, prbs_bits | 0 errors, at least 127 bits | 0 / 0 / 0 errors in 258 / 258 / 258 compared bits (274 simulated, two runs with bit 0 on each path) | lane bench, whole transistor lane, codes through the DFE RTL | schematic |
| veye_agreement | at most 20% | 9.28 / 7.02 / 10.84 % (model 151.7 / 156.9 / 146.1 mV, transistors 167.2 / 168.7 / 163.9 mV) | lane bench, even start | schematic and model |
| energy | at most 16 pJ/bit at tt | 5.18 (4.48 / 6.00 at slow / fast) pJ/bit | lane bench, even start | schematic |
| thresholds in operation (project goal) | within 10 mV of (k-4) LSB | 1.42 / 1.17 / 2.36 mV | lane bench threshold runs at the lane's code 4, trims 0 | schematic |
| sndr beside the row | | 16.75 / 18.59 / 19.59 dB at 0.75 / 0.80 / 0.85 full scale | make sndr-sweep at slow on commit 0d6997b's circuits | schematic |
| held common mode of the main holds | within 50 mV of vcm | 11 to 27 / 10 to 23 / 17 to 37 mV below | th bench | schematic |
| ckp to master opening | (model input) | 121.4 / 156.0 / 99.5 ps | lane bench clock run | schematic |
| in-place alpha, worst of codes and parities | (the row is held on the th bench) | 0.0033 / 0.0212 / 0.0042 from code/8 | lane bench alpha run, code held 3.5 UI ahead, share pulses checked | schematic |
| gain from the pad at codes 0 and 7 | (model input) | 0.937, 0.531 / 0.930, 0.514 / 0.938, 0.539 | lane bench alpha run | schematic |
| trim step | (model input) | 3.82 to 4.46 / 3.37 to 3.98 / 4.58 to 5.18 mV; every comparator flips between trim 0 and +1 in calibration, so the lane runs with trims 0 | lane bench trim-step runs and calibration walk | schematic |
| lane CPU | at most 10 CPU s a simulated UI | 9.71 / 8.19 / 11.22 CPU s a UI | lane bench, both lane runs | schematic |
| lane bench CPU, block measurements and whole | | 3,042 / 2,956 / 3,544 and 6,053 / 5,493 / 7,023 CPU s | lane bench | schematic |

The lane at fast misses the plan's 10 CPU s a UI, and it stands in `signoff/pending` with the cuts tried.
A short run proves no low error rate, and ngspice's devices are silent in transient. The rows settle,
heye and ber_20db come from the model bench, which is not written yet, and the logic's and flow's rows
have no bench yet: they stand in `signoff/pending`, with everything else not built.

## Crossed corners

Each block's shortest bench was also run once outside CI, through `signoff sim` from a scratch
configuration, at the crossings that the specification's ranges allow: slow and cold (ss, 1.14 V,
-40 C, wcs), fast and hot at low supply (ff, 1.14 V, 125 C, bcs), and the passives against the
transistors (ss with bcs at 1.14 V and 125 C, ff with wcs at 1.26 V and -40 C). The locked corners are
unchanged. No specification row failed at any crossing. All figures are schematic.

| Bench | Worst figure at the crossings | Limit or plan |
|---|---|---|
| th, alpha_error | 0.0078 at slow and cold on all codes, 0.0013 to 0.0069 on codes 0 and 7 at the other three | 0.04 |
| rl, return_loss | 17.78 to 18.48 dB | at least 14 dB |
| sndr | 19.0 to 20.0 dB | at least 16 dB |
| offset, 20 samples | 1.44 mV at slow and cold | at most 10 mV |
| enc_codes, demux_order | no wrong code or word | |
| comp_threshold | trim step 2.4 mV at slow and cold (range about +-36 mV), 0.5 to 1.5 mV of decision memory | plan 4 mV +-30% |
| comp_dynamics | 811 ps to resolve 1 mV at slow and cold | |
| rx_clk alpha steps (a scratch deck that steps alpha through rx_clk, not kept in the project) | every share follows the code two captures later at slow and cold and at fast, hot and low | |
| clk_timing | every margin positive, the smallest 37.8 ps (share to comparator clock, ff with wcs); freeze skew at most 1.6 ps (fast, hot and low); slow and cold run with rshunt=1e12 | margins above zero |

These rows ran on the circuits before commit d43ea79 changed rx_clk's alpha flops, except the alpha
steps and clk_timing, which ran on the new flop. Three things stand in `signoff/pending`: the trim step
at slow and cold (trim_step_slow_cold), rx_clk's block benches needing a shunt conductance to find an
operating point at slow and cold (clk_slow_cold_operating_point), and clk_alpha.sp, which takes its
alpha change time from the supply and so misses its target at fast, hot and low supply
(clk_alpha_bench_fast_hot_low).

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
command), ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT`, Icarus Verilog, Yosys with its
built-in read_slang, and Python 3 with numpy, scipy, matplotlib, pytest and cocotb (installed from
`requirements.txt`). Only a last line of `SIGNOFF PASS` from `signoff run` is a
sign-off. `SIGNOFF OPEN` means that everything that failed is on the list of open items in
`signoff/pending`, which is not a sign-off.

## Layout of the project

| Folder | Contents |
|---|---|
| `circuits/` | one SPICE subcircuit a block: rx_pad, rx_th, rx_ladder, rx_comp, rx_enc, rx_demux, rx_clk; `rx_fe.sp` and `rx_top.sp` only wire them together with estimated wire loads |
| `benches/` | ngspice bench decks, the channel (and its 20 dB and 30 dB versions) and bench transmitter, the lane and model bench script `lane.py`, the logic bench `logic.py` and its training runner `training.py`, the SNDR post script and the solver comparison |
| `model/` | the bit-by-bit link model in Python, and `plant.py`, the word-by-word front end that answers the logic in cocotb |
| `rtl/` | SystemVerilog of rx_dig: gearbox, look-ahead DFE, sequencer, offset calibration, trim decode, sign-sign LMS, PRBS checker and registers |
| `sizing/` | the gm/ID, capacitance, switch and delay sweeps of sg13_lv and their tables |
| `signoff/` | the sign-off configuration, the copy of the locked limits, and the open items |
| `tests/` | unit tests, the cocotb cases and reset testbench of the logic in `tests/logic/`, test inputs in `tests/cases/` (the logic cases with their generator) and planted faults in `tests/faults/` |
| `doc/` | datasheet, design review, design failures met and plots |

## Plots

- `doc/img/channel_loss.png`: the channel's differential insertion loss (`doc/img/channel_loss.py`).
- `doc/img/eye_model.png`: the model's eye at the equaliser output at tt (`doc/img/eye_model.py`).
- `doc/img/eye_lane.png`: the shared-node samples of the even-start lane run at tt in the clean-clone
  `.ci/run` of commit ed8fe7b, transistors beside the model (`doc/img/eye_lane.py` reads the `eye.json`
  that the lane bench leaves in its run folder).
