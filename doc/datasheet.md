# gompae datasheet

gompae receives 1.2 GBd NRZ from about 10 m of 30 AWG twinax and hands the core an 8-sample word of
3-bit codes at 150 MHz. It is built on IHP SG13G2 with the 1.2 V sg13_lv devices. The pads carry a
50 ohm termination to a 0.30 V centre tap. One full-rate master switch per side sets every sampling
instant, and behind it an even and an odd main hold each carry an alpha bank. Sharing the other
parity's bank across a main hold with its plates crossed gives y(n) = (v(n) - alpha v(n-1)) / (1 + alpha),
with alpha set to code/8 by a 3-bit code. Seven comparators on each shared node form a 3-bit flash
ADC at 600 MHz per parity, and the logic makes the last 2:1 step and a one-tap look-ahead DFE.

## Changes from the original design

The equaliser comes from Hadji-Abdolhamid, Partial Analog Equalization and ADC Requirements in Wired
Communications. We keep its two-tap partial analog equaliser and change the rest for this link.

| Item | Original design | gompae | Reason |
|---|---|---|---|
| Process and supply | 0.18 um CMOS, 1.8 V | IHP SG13G2 sg13_lv, 1.2 V | the kit of this project |
| Line rate | 622 Mb/s 4-level PAM over 300 m of coax | 1.2 GBd NRZ over 10 m of twinax | a short card-to-card link, where NRZ keeps the slicer simple |
| Interleaving | three-way sample-and-holds | two-way, behind one full-rate master switch | a half-rate main hold then has more than a UI to track, and the master alone sets both parities' instants |
| Subtraction | two transconductors (V/I stage) and a current-to-voltage stage | charge sharing between capacitors | the charge-distribution form needs no linear transconductor at 1.2 V, so the V/I stage and the VGA are dropped and the loss of gain from sharing is taken up by the ADC reference span |
| ADC | 6-bit flash at 400 MHz | 3-bit flash, two ways at 600 MHz each | a NRZ eye after the partial equaliser and a one-tap DFE needs about 3 bits |
| Back end | off-chip adaptive digital equaliser | one-tap look-ahead DFE in logic | the residual ISI after alpha is mostly the first post-cursor |

## Ports of rx_top

| Port | Direction | Use |
|---|---|---|
| padp, padn | in | line input, 50 ohm to the 0.30 V centre tap |
| ckp, ckn, ck2, ck4 | in | bench phases at 1.2 GHz, 600 MHz and 300 MHz, CMOS levels |
| alpha<2:0> | in | equaliser code, alpha = code/8 |
| cal | in | holds the main holds in reset and ties the reference pairs to the middle tap |
| sel<2:0> | in | puts one comparator of each bank on the encoder outputs |
| trim<69:0> | in | five bits for each of the 14 comparators (sign in the top bit, trim<4> = 1 raises the threshold) |
| d<11:0> | out | four codes a 300 MHz word, oldest even code in d<2:0> |
| clk300 | out | word clock; d changes on its falling edge |
| vdd, vss | supply | 1.2 V +/- 5% |

## Figures

Nothing is drawn yet, so every transistor figure comes from the schematic with estimated wire loads.
The sign-off run is the whole `.ci/run` on a clean clone of commit f1dda5d, started on 2026-12-20.
The block benches are single runs outside the configuration.

| Figure | tt | slow | fast | Run | Source |
|---|---|---|---|---|---|
| Channel loss at 600 MHz | 14.25 dB | | | sign-off, channel bench | channel netlist |
| Return loss, worst to 600 MHz | 20.1 dB | 19.3 dB | 19.7 dB | sign-off, rl bench | schematic |
| Realised alpha error, plan phases | 0.0026 | 0.0063 | 0.0061 | sign-off, th bench | schematic |
| Realised alpha error, rx_clk phases | 0.063 | 0.068 | 0.084 | sign-off, lane bench | schematic |
| ckp to master opening | 125 ps | 161 ps | 102 ps | sign-off, lane bench | schematic |
| Comparator offset, trim 0, no mismatch | -0.7 mV | -1.7 mV | -0.7 mV | comp_threshold block bench | schematic |
| Comparator resolution, 1 mV | 483 ps | 658 ps | 344 ps | comp_dynamics block bench | schematic |
| rx_clk power | 5.7 mW | 5.0 mW | 6.6 mW | clk_timing block bench | schematic |
| Hold gain at 591 MHz | 1.052 | 1.030 | 1.069 | th_hold block bench | schematic |
| Errors, lane (two runs, bit 0 on each path) | 0 in 258 bits | 0 in 258 bits | 0 in 258 bits | sign-off, lane bench | schematic |
| Vertical opening, transistors / model | 176.5 / 166.4 mV | 177.7 / 177.2 mV | 170.7 / 151.9 mV | sign-off, lane bench | schematic and model |
| Energy | 5.82 pJ/bit | 5.07 pJ/bit | 6.69 pJ/bit | sign-off, lane bench | schematic |
| Horizontal opening at 1e-12 | 0.81 UI | | | model, plan block figures, 2 ps rms jitter, 1 mV noise | model |

A short run proves no low error rate, and the error rates of the model are estimates with the noise
and jitter stated. The rows still open, and the reason for each, are listed in `signoff/pending`.
