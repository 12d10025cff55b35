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
 bench phases ckp/ckn, ck2, ck4 -- rx_clk (master, slave, reset and share phases, comparator clocks)
```

## Results

Each figure names the run that made it and whether it comes from the model, the schematic or an
extracted layout. Nothing is drawn yet, so no figure is from an extracted layout. Every row below
except the last two comes from the whole `.ci/run` on a clean clone of commit f1dda5d (2026-12-20),
which ended SIGNOFF OPEN in 106 minutes: every row with a bench met, the rest open in `signoff/pending`.

| Row | Limit | Figure | Run | Source |
|---|---|---|---|---|
| channel_loss | 14 to 14.5 dB at 600 MHz | 14.25 dB | channel bench | channel netlist |
| return_loss | at least 14 dB to 600 MHz | 20.1 / 19.3 / 19.7 dB (tt / slow / fast) | rl bench | schematic |
| alpha_error | at most 0.04 | 0.0026 / 0.0063 / 0.0061 | th bench | schematic (extracted bench still owed) |
| prbs_errors_tt, prbs_errors | 0 errors | 0 / 0 / 0 (tt / slow / fast), each from two runs with bit 0 on opposite paths | lane bench, two runs a corner | schematic |
| prbs_bits_tt, prbs_bits | at least 127 bits | 258 / 258 / 258, 129 a run | lane bench | schematic |
| veye_agreement | at most 20% | 5.7% / 0.3% / 11.0% (transistors 176.5 / 177.7 / 170.7 mV, model 166.4 / 177.2 / 151.9 mV) | lane bench, even-start run | schematic and model |
| energy | at most 16 pJ/bit at tt | 5.82 pJ/bit (slow 5.07, fast 6.69) | lane bench, even-start run | schematic |
| lane CPU | (CI time) | 27.8 / 25.0 / 31.3 CPU s a simulated UI; the fast corner's lane bench sets CI's length | lane bench | schematic |
| ckp to master opening | (model input) | 125 / 161 / 102 ps | lane bench clock run | schematic |
| middle comparator threshold in place | (model input) | -2.6 / -2.9 / -2.5 mV even, +2.6 / +2.7 / +2.5 mV odd; outer thresholds at 0.7 to 0.9 of their reference | lane bench threshold run | schematic |
| in-place alpha with rx_clk's phases, worst of codes | (the specification's 0.04 applies to the th bench) | 0.063 / 0.068 / 0.084 from code/8, even parity low | lane bench alpha run | schematic |
| model's choice | | alpha code 4, tap 0 at every corner; predicted opening 171 / 180 / 155 mV | lane bench | model with in-place block figures |
| horizontal opening at 1e-12 | at least 0.35 UI (stretch) | 0.81 UI, 2 ps rms jitter and 1 mV comparator noise assumed | model with plan block figures | model |
| 20 dB cable, log10 BER estimate | at most -12 (stretch) | about -406, same assumptions | model with plan block figures | model |

A short run proves no low error rate, and ngspice's devices are silent in transient: the error
rates above are estimates from the model with the noise and jitter stated. The rows sndr, offset,
settle and the logic's and flow's rows have no bench yet and stand in `signoff/pending`.

## Using it

Two commands do the whole set-up on a fresh machine of this kind:

| Command | What it does |
|---|---|
| `make lane` | runs the whole transistor lane at the typical corner through `signoff sim` and prints its figures |
| `make check` | runs the unit tests, then `signoff run` on `signoff/gompae.toml`, and prints the open items |

`.ci/run` installs the Python packages in `requirements.txt` and calls `make check`.

The project needs these tools, which the machine provides: `signoff` (the project's sign-off
command), ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT`, Icarus Verilog, and Python 3 with
numpy, scipy, matplotlib and pytest. Only a last line of `SIGNOFF PASS` from `signoff run` is a
sign-off. `SIGNOFF OPEN` means that everything that failed is on the list of open items in
`signoff/pending`, which is not a sign-off.

## Layout of the project

| Folder | Contents |
|---|---|
| `circuits/` | one SPICE subcircuit a block: rx_pad, rx_th, rx_ladder, rx_comp, rx_enc, rx_demux, rx_clk; `rx_fe.sp` and `rx_top.sp` only wire them together with estimated wire loads |
| `benches/` | ngspice bench decks, the channel and bench transmitter, and the lane bench script `lane.py` |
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
