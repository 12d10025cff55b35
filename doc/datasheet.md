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
| Comparator | | StrongARM-type with a PMOS signal pair and a PMOS reference pair, capacitive trim on the integrating nodes | a 0.30 V input common mode is below an NMOS pair's threshold, and the reference pair takes the ladder taps without a resistive input network |
| Comparator calibration | | each comparator on its own reference taps: input switches move the signal gates from the held inputs to the taps that its reference pair sees | a threshold is the reference scaled by the gain ratio of the two pairs, and a calibration at zero input left that ratio's mismatch untrimmed, up to 11.25 mV at the outer comparators at fast (`doc/failures/comp-gain-mismatch-in-operation.md`) |
| Trim decode | | in the logic, which drives each comparator's ta<3:0> and tb<3:0> directly | the 16 decode gates a comparator cost 12.5% of the lane's simulation time and hold no analog function |
| Bank tracking | separately reset subtracting node | each bank unit freezes on its main hold's own edge and tracks from the end of its own share, with no reset of its own, for 264 / 414 / 520 ps against the main hold's 345 / 472 / 562 ps (slow / tt / fast, clk_timing in the clean-clone run of dadb3e6) | the main hold and its bank then take the same switch charge; their tracking shortfalls cancel in alpha only where both settle, which the bank does not at slow (bank_memory_slow in `signoff/pending`) |
| Master switch charge | | a half-size dummy on the complementary phase at each track node | the master's channel charge lowered the held common mode by 100 to 170 mV and compressed the outer comparators' thresholds |

## Ports of rx_top

| Port | Direction | Use |
|---|---|---|
| padp, padn | in | line input, 50 ohm to the 0.30 V centre tap |
| ckp, ckn, ck2, ck4 | in | bench phases at 1.2 GHz, 600 MHz and 300 MHz, CMOS levels |
| alpha<2:0> | in | equaliser code, alpha = code/8 |
| cal | in | holds the main holds in reset and ties the reference pairs to the middle tap |
| sel<2:0> | in | puts one comparator of each bank on the encoder outputs |
| trim<111:0> | in | comparator c (even k = c + 1, odd k = c - 6) takes ta<3:0> on trim<8c+3:8c> and tb<3:0> on trim<8c+7:8c+4>; a unit on tb raises the threshold, one on ta lowers it, and the logic never sets both |
| d<11:0> | out | four codes a 300 MHz word, oldest even code in d<2:0> |
| clk300 | out | word clock; d changes on its falling edge |
| vdd, vss | supply | 1.2 V +/- 5% |

## Receiver logic

rx_dig takes the demux's four codes a 300 MHz word, makes the last 2:1 step to eight codes at
150 MHz, decides each bit with the one-tap look-ahead DFE and trains the receiver by itself after
reset. The sequencer runs offset calibration, adaptation, a margin scan and a PRBS7 check in turn,
each with its own time-out counted in 150 MHz words, and stops with a flag set when a step fails.
From the start of adaptation a baud-rate Mueller-Muller CDR sets the sampling phase through a 6-bit
phase code (see Phase recovery below).
clk150 is an output, and `word`, `bits`, `flags` and the register port are all on it.

- Calibration raises `cal`, which holds the main holds at vcm and moves every comparator's signal
  gates onto its own reference taps, so that each decides its own reference against itself. `sel` puts comparator k of each bank on its bank's codes, and the 5-bit sign-magnitude
  trim of both comparators k walks from 0, 64 decisions a code after an 8-word blank, until the
  majority of decisions reverses. The code nearer an even split is kept (the earlier one on a tie),
  and a walk that reaches magnitude 15 with the majority still pushing outward sets cal_fail.
- Adaptation runs sign-sign LMS on the tap from sign(e(n)) d(n-1) and on alpha from sign(e(n)) d(n-2),
  with e(n) = code(n) - 3.5 - tap s(n-1) - level s(n) and s = 2d - 1. A third loop moves the data
  level between 1 and 3 LSB on sign(e(n)) s(n), starting from the LEVEL register, so that the error
  slicers stay inside the eye on a long cable. A code moves one step when its accumulator crosses its
  step, alpha clamps at 0 and 7 and the tap at -3 and 3. A loop counts as settled after three
  turn-backs in a row. A loop held at alpha 7 or at either end of the tap while its accumulator still
  crosses outward counts as not settled, because there the channel is beyond reach. Alpha held at 0
  while pushing down counts as settled, because a short cable needs no equalisation. Each loop hands
  on the code it dwelt on longest after its first turn-back.
- The margin scan starts from those codes and keeps the codes with the widest eye. It measures a
  candidate by moving both DFE thresholds away from their comparators and counting the PRBS
  checker's mismatches over 32 words after an 8-word blank: first one and two comparator pitches up,
  then, at the first pitch that errs, a binary search over the trim steps that bring that comparator
  back toward the eye, and the same downward. An edge scores 16 a clean pitch less the trim steps
  needed at the next, two clean pitches being the most scored, and a candidate scores the smaller of
  its two edges (0 where the nominal thresholds already err). Rounds cycle through the three taps,
  the three alpha codes and three phase offsets (two apart) around the centre, the centre moves to
  the best one (a tie keeps it), and three rounds without a move end the scan. The edge tests move the
  thresholds off the data, so the CDR is blind through them, and 24 words with the thresholds back on
  the data follow each test so that the loop re-tracks. After a change of alpha or phase offset the
  scan waits 256 words for the CDR to settle on the new lock point. The scan then loads alpha and tap
  into the loops and the phase offset into its register, only on its done pulse while the sequencer
  is in SCAN, and it aborts when the sequencer leaves SCAN. A lift beyond a comparator's trim headroom
  counts as a saturated edge, not as a dirty one.
- The PRBS7 checker (x^7 + x^6 + 1) runs on the DFE decisions and locks after 64 error-free words.
  Once locked, more than 16 checker mismatches in a window of 1,024 words (about six bit errors, since
  every bit error makes three mismatches) drops the lock and starts training again from the reset
  wait. After three such restarts the sequencer stops with lock_lost. SETTLE_WORDS and the word count
  behind it run from reset or from a start written to CONTROL, never from an internal restart.
- CONTROL bit 3 inverts the received polarity. The DFE, the loops and the checker then take every
  code mirrored (7 - code), while calibration reads the codes as they come.

We chose the margin scan over an error slicer finer than an LSB on an idle comparator. A finer
slicer must avoid the comparators the DFE decides on, and at tap +-1 with a level of 2 LSB those are
two of the four error slicers, so the tap and the level can only be told apart on the other two
patterns, which leaves them one equation short. The scan measures the quantity the lane is judged by,
the least distance of the data from the DFE's thresholds, on the comparators themselves, so it also
sees their offsets after trim. It moves the DFE's thresholds only while it measures. Outside the
scan every trim line carries its calibration code, so the PRBS check, the locked link and the lane
runs see exactly the calibrated thresholds.

| Port | Dir | Width | Use |
|---|---|---|---|
| clk300 | in | 1 | from rx_demux, codes change on its falling edge |
| rst_n | in | 1 | asynchronous assert, synchronous release |
| d300 | in | 12 | four codes, oldest in bits 2:0 |
| word | out | 24 | eight codes at 150 MHz, oldest in bits 2:0 |
| bits | out | 8 | DFE decisions |
| alpha | out | 3 | to rx_clk |
| trim | out | 112 | ta<3:0> and tb<3:0> of each comparator, as on rx_top |
| cal, sel | out | 1, 3 | to rx_clk and the comparators, and to both encoders |
| reg_addr, reg_wdata, reg_wr, reg_rdata | | 6, 16, 1, 16 | register port on clk150, reads one word later |
| flags | out | 7 | {cdr_timeout, lock_lost, locked, check_timeout, adapt_timeout, cal_timeout, cal_fail} |
| clk150 | out | 1 | word clock, clk300 divided by two |
| pi | out | 6 | phase interpolator code, 64 steps a UI, on clk150; a rising code delays the sampling instant |

| Time-out | Words | Reason |
|---|---|---|
| reset wait | 16 | flushes the gearbox and the DFE |
| calibration | 4,096 | the longest walk takes 2,807 |
| adaptation | 65,536 | beyond the 50,000 words that the settle row allows; ends in cdr_timeout when the CDR is not locked then, else in adapt_timeout |
| margin scan | 40,960 | the longest scan is 37 candidates of 872 words, with 30 waits of 248 words for the CDR (39,722) |
| PRBS check | 4,096 | a lock needs 64 clean words |

| Address | Register | Access | Reset | Bits |
|---|---|---|---|---|
| 0x00 | CONTROL | RW | 0 | 0 restart training (reads 0), 1 hold alpha and tap, 2 manual trim, 3 invert the received polarity |
| 0x01 | STATUS | RO | 0 | 4:0 flags, 7:5 state (0 wait, 1 calibrate, 2 adapt, 3 check, 4 locked, 5 scan, 7 stopped), 8 and 9 tap and alpha settled, 10 and 11 tap and alpha pushing at an end stop, 12 lock_lost, 14:13 restarts after a loss of lock, 15 cdr_timeout |
| 0x02, 0x03 | ALPHA, TAP | RW | 0, 0 | code in use, a write loads it (tap in two's complement) |
| 0x04 | LEVEL | RW | 2 | data level in LSB at the start of adaptation |
| 0x05, 0x06 | TAP_STEP, ALPHA_STEP | RW | 16, 128 | accumulator thresholds |
| 0x07 | SETTLE_WORDS | RO | 0 | words from reset release or start to the end of the margin scan |
| 0x08, 0x09 | PRBS_ERRORS, PRBS_WORDS | RO | 0 | checker mismatches and words checked since lock, saturating |
| 0x0A | SCAN_SCORE | RO | 0 | score of the codes the scan kept, 16 a comparator pitch |
| 0x0B | PHASE | RO | 0 | 5:0 phase code, 8 CDR locked, 9 CDR enabled, 10 frequency word at its clamp |
| 0x0C | FREQ | RO | 0 | CDR frequency word, two's complement, 2^-16 step a word |
| 0x0D | OFFSET | RW | 0 | 4:0 phase offset, two's complement, -16 to 15; a write loads it, the margin scan sets it |
| 0x10 to 0x1D | TRIM0 to TRIM13 | RW | 0 | sign-magnitude trim code, even comparators 1 to 7, then odd |

## Phase recovery

rx_dig recovers the sampling phase from the ADC's own codes. A baud-rate Mueller-Muller detector
works on the centred codes y(n) = 2 code(n) - 7 and the DFE's decisions d(n) = +-1, and sums
z = y(n) d(n-1) - y(n-1) d(n) over the eight samples of a word. Its mean follows h(1) - h(-1) of the
equalised response, so the loop locks where the two side cursors are equal. A second-order loop
turns z into the phase code `pi`, 64 steps a UI, for the phase interpolator. In this release the
interpolator is ideal on the model, and the transistor lane runs on bench phases placed at the phase
that the CDR holds on the model.

| Item | Value | Reason |
|---|---|---|
| Error | e = z + OFFSET | a positive offset moves the lock point later |
| Proportional gain | 2^-5 step a word for each unit of e | locks from any phase in a few hundred words |
| Frequency gain | 2^-13 step a word per word for each unit of e | tracks 200 ppm (0.102 step a word) with little kick from alpha steps |
| Frequency word | clamped at +-0.25 step a word (about +-490 ppm) | |
| Phase step | at most one code a word | the code wraps through the UI one step at a time |
| Lock | two windows of 256 words in a row with the error sum within +-512 and the frequency word within three quarters of its clamp | |
| Latency | the detector's sum, the error and the phase step are each registered, three words from the codes to the phase code | each add and clamp gets a word clock period at slow |

The lock point moves with alpha, because alpha removes part of h(1): on the 14 dB cable at tt it
lies 23 steps after the model's eye centre at alpha 0 and 3 steps before it at alpha 4. The loop
therefore runs from the start of adaptation and follows alpha as it adapts, and adaptation ends only
once both LMS loops have settled and the CDR is locked. It keeps running through the margin scan,
the PRBS check and lock. While the scan's edge tests hold the DFE's thresholds off the data, the
detector is blind and only the frequency word moves the phase. A restart keeps the phase and the
frequency word, and reset clears them.

The phase offset register biases the detector, and the margin scan sets it beside alpha and tap, so
that the phase of widest margin can differ from the Mueller-Muller lock point. The lock point is
judged by margin: the model bench compares the model's noise-free margin at the phase the CDR holds
with the best over the UI at the same trained codes.

On a short cable the held samples lie beyond the outer comparators, every code is 0 or 7, and every
term of z is zero, so the detector sees only the few samples that fall inside the flash's range away
from the eye centre, and the loop settles where those balance. In the logic bench the 3 m and 5 m
cables lock with no bit error but with the phase late of the best: margins of 61 to 81 mV at the held
phase against 142 to 226 mV at the best phase (`doc/failures/logic-cdr-short-cable.md` and
`doc/failures/logic-cdr-short5m.md`). These cases are listed as margin misses.

## Phase interpolator and dividers

rx_pi and rx_div are built in transistors and judged as blocks, behind ideal quadrature phases and
ideal interpolator edges; the lane does not run on them yet. rx_pi takes the four quadrature phases
at 1.2 GHz and gives ck and ckb at the phase that `pi[5:0]` sets, 13.02 ps a code. Each quadrature
phase is slowed by a tri-state driver into a 60 fF shaping node, so that the mixed edge stays
monotonic, and sixteen tri-state cells a quadrant sum an even and an odd node into the mixing node,
which a restoring inverter and a split turn into ck and ckb. The cells are sized from 1.28 down to
0.84 times the unit, and the last cell 1.9, to cancel the S-shaped curve of equal cells. The low
quadrant bit is folded into the weights before the register, so that at a quadrant change only the
last cell moves, and seven dynamic flops on the rising edge of ck retime the code: a change from
clk150 follows an output edge, and the next rising edge is the first at the new code.

rx_div buffers ck and ckb into ckp and ckn through a copy of its flops' slave stage and two
inverters, and makes ck2 and ck4 from two dynamic C2MOS flops that are both clocked on ck, so that
all four leave on one edge of ck. The logic's reset, active low, is retimed by two flops on ck.

| Figure | tt | slow | fast | Run | Source |
|---|---|---|---|---|---|
| rx_pi DNL, worst (row: within 0.5 step) | 0.136 steps | 0.192 steps | 0.216 steps | sign-off, pi bench | schematic |
| rx_pi INL, worst (row: within 3 steps) | 0.185 steps | 0.348 steps | 0.530 steps | sign-off, pi bench | schematic |
| rx_pi monotonic, glitch edges through every code and quadrant change | yes, 0 | yes, 0 | yes, 0 | sign-off, pi bench | schematic |
| rx_pi narrowest output pulse | 354 ps | 329 ps | 388 ps | sign-off, pi bench | schematic |
| rx_pi power | 0.97 mW | 0.74 mW | 1.22 mW | sign-off, pi bench | schematic |
| rx_div skew of ck2 and ck4 against ckp, signed worst (rows: within 13 ps) | +5.6 and +7.1 ps | +9.0 and +10.5 ps | -4.7 and +7.1 ps | sign-off, div bench | schematic |
| rx_div edge errors, reset held, phase steps followed | 0, yes, yes | 0, yes, yes | 0, yes, yes | sign-off, div bench | schematic |
| rx_div delay from ck to ckp, ckp 10 to 90% rise | 149 ps, 66 ps | 205 ps, 91 ps | 111 ps, 53 ps | sign-off, div bench | schematic |
| rx_div power | 0.43 mW | 0.37 mW | 0.48 mW | sign-off, div bench | schematic |

Together the two draw 1.40 mW at tt in their own benches, 1.16 pJ/bit against the 1.5 pJ/bit
allowed them. ck is high for about 55% of the period and its high time moves with the code, and the
bench judges the rising edges alone (pi_output_duty in `signoff/pending`). At slow the first code of
a quadrant needs more than two periods to settle, so the figures hold for a logic that moves the
code at most once a word clock period.

## Logic through the flow

rx_dig goes through the stock OpenROAD flow on the kit's standard cells with `make flow` (the flow
bench, `flow/run.py` with `flow/config.mk`). The flow repairs setup at the slow library corner
(1.08 V, 125 C) and hold at the fast one (1.32 V, -40 C) in one run. The bench then times the routed
layout once at each corner with that corner's Liberty alone loaded, the constraints of
`flow/rx_dig.sdc` and the SPEF that the flow extracts, because with both corners in one session the
divided clock's latency mixes them. A net with loads and no parasitics, a missing report or a
failed step fails the bench.

| Constraint | Value | Reason |
|---|---|---|
| clk300 | 3.333 ns | the demux's word clock |
| clk150 | clk300 divided by two, generated on the output of the kit buffer after the divider register | the word clock |
| Uncertainty | 0.10 ns setup, 0.05 ns hold | |
| Derate | 5%, early and late, on every cell and net | |
| d300 | 0.05 to 0.40 ns after the falling edge of clk300 | the demux launches on that edge |
| reg_addr, reg_wdata, reg_wr | 0.2 to 1.5 ns after clk150 at its port | the host's clock-to-output |
| word, bits, flags, reg_rdata, alpha, trim, cal, sel | 1.0 ns setup and 0.2 ns hold before the next clk150 at its port | the host's and rx_clk's capture |
| rst_n | at most one clk300 period to the synchroniser, no hold | asynchronous assertion |
| Release into clk150 | recovery only | the divider is held in reset, so clk150 has no edge until one clk300 period after the release |
| rx_gear's pair into the word | hold against the launch one clk300 period after clk150's rising edge | the pair loads only on the clk300 edges at which clk150 falls |
| alpha lines | each line's latest arrival against every line's earliest, a zero-cycle data check of 0.6 ns less clk150's 0.1 ns setup uncertainty | at most one of rx_clk's captures, a UI apart, can take a code half changed |
| Port drive and load | sg13g2_buf_4, 10 fF | |

| Figure | slow | fast | Run |
|---|---|---|---|
| Worst setup or recovery slack | 0.266 ns | 0.404 ns | sign-off, flow bench |
| Worst hold or removal slack | 0.067 ns | 0.104 ns | sign-off, flow bench |
| Detailed-route violations | 0 | | sign-off, flow bench |
| alpha lines' arrival spread, worst line | 0.234 ns | 0.096 ns | sign-off, flow bench |
| Standard cells (fill aside), area | 12,109, 165,622 um2 | | sign-off, flow bench |

The core is 525 by 522 um at 50% cell utilisation, with the power ring inside the 17.5 um margin.
Three reductions in the adaptation loops first missed setup at slow by up to 3.5 ns and were
rewritten as trees proven equal to the chains they replace (`doc/failures/logic-word-clock-paths.md`).
With the CDR, the scan's trim headroom, the CDR's loop adds, the LMS's slicers and vote counts and the
checker's count into the scan's score each missed setup at slow by 0.05 to 4.95 ns: each comparator's
trim room is now formed from its own calibration code, the CDR's error and step, the LMS's votes and
the checker's count are registered, a loop's settling and quiet counts follow a crossing a word
later, and alpha leaves from three flops of one clock (`doc/failures/flow-trim-headroom-chain.md`,
`doc/failures/flow-loop-paths-with-cdr.md`, `doc/failures/flow-alpha-skew.md`).

![rx_dig layout](img/rx_dig_layout.png)

## Floor plan and wiring of rx_clk

rx_clk is not drawn. Its wire loads are estimated from a floor plan in which it takes a column
30 um wide and as tall as rx_th (88.5 um) beside rx_th's left edge. The even half of the sequence
sits beside rx_th's upper half, which holds Me and the bank Bo that is shared onto it, so that tme,
rme, she<2:0> and tbo<2:0> leave the column towards that half; the odd half mirrors it below. A
centre band 20 um tall holds the input buffers, the parity flop, the sampling gate with the master
and dummy drivers (next to rx_th's masters at its left edge), the hold-state latches and the two
open-state sensors. Signal wires are taken at 0.2 fF/um, Metal2 or Metal3 at minimum width with
neighbours on both sides, vias and pin stubs included. Nodes inside a transistor stack are shared
diffusion and carry no wire. The loads on rx_clk's own nets are written in `circuits/rx_clk.sp`,
those of its routes to rx_th and the comparators in `circuits/rx_fe.sp`, and all of them scale
together with the parameter clk_wire of rx_fe (1 in the lane, 1.5 in the stress runs).

| Nets | Route | Length, um | Load, fF |
|---|---|---|---|
| ckp, ckn, ck2, ck4 | input pins to the parity flop and sampling gate | 25, 15, 10, 5 | 5, 3, 2, 1 |
| parity, sampling, done, buffered ck2 | within the centre band | 5 to 15 | 1 to 3 |
| set_even_n, set_odd_n | centre band to both halves (track gate of one, reset gate of the other) | 50 | 10 |
| last_even, last_odd and their buffered copies | latch to its own half; buffered copy to the other half | 30, 50 | 6, 10 |
| line_even, line_odd | latch copy to the delay line of its half | 25 | 5 |
| frozen_even, frozen_odd | open-state sensor to the other half's track gate | 35 | 7 |
| track_even_n, track_odd_n | track pre-driver to its driver, share gates and the other half's bank track gates | 55 | 11 |
| alpha<2:0>, cal | logic pins to both halves | 60 | 12 |
| delay line taps | cells abutted in a row | 3 | 0.6 |
| share end, share done, late start | line tap to three share gates, to the enables and comparator pulse, to the reset gate | 10 to 15 | 2 to 3 |
| alpha capture phases | to six flops | 15 | 3 |
| other nets of a half (alpha flops' outputs, share and enable gates, pulse and reset gates) | within the half | 3 to 10 | 0.6 to 2 |
| flop internal nodes | within the cell | 2 | 0.4 |
| smp, smpn | master drivers to rx_th's master and dummy gates (a wider line for smp) | 15, 20 | 5, 4 |
| tme, tmo, rme, rmo | to the slave and reset switches at the left end of each half | 30 | 6 |
| she<k>, sho<k>, tbe<k>, tbo<k> | over rx_th's left end to the start of each gate line (bits 2, 1, 0) | 40, 55, 80 | 8, 11, 16 |
| cke, cko | across rx_th to the comparators at its right edge | 165 | 33 |

The shared nodes leave rx_th's right edge and run 30 um past the seven comparators of their bank,
between vss shields like the drawn hold bus, so they are taken at its 0.6 fF/um (18 fF a node). Each
bank plate's two replica segments were trimmed in place for it with the th bench on the extraction,
from 13.3 to 11.3 um.

## Layout of rx_th

rx_th is the one block drawn, because its parasitics set alpha. `layout/rx_th.py` draws it with gdstk
on the kit's PCells (`make layout` writes `build/gds/rx_th.gds`, which is not committed), and
`signoff/rx_th.toml` checks it alone: the kit's DRC deck finds no violation, Magic and netgen match it
to `circuits/rx_th.sp` (156 devices after merging, 27 ports), and its capacitance extraction is the
rx_th that every bench of both configurations simulates. It is 134.6 by 88.5 um (11,912 um2).
`make layout` reads the latch-up rule LU.b on every part of each N+ Activ (`layout/latchup.py`), where
the kit's deck flags only an N+ Activ that no substrate tie reaches at all: every part lies within
17.2 um of a tie, against 20 um (the far end of a bank switch from its half's stack tie).

![rx_th layout](img/rx_th_layout.png)

Two halves, one a parity, each a row of fifteen columns: eight of main-hold units and seven of bank
slices, interleaved so that every bank weight shares the main hold's centroid (the four-unit slices
at the ends and at columns 5 and 9, the two-unit ones at 3 and 11, the one-unit slice in the middle).
The upper row of a half holds the p hold node's eight units and the bank plates that are shared onto
it, the lower row those of the n node, so that each alpha is a ratio of 5 by 5 um MIM units in one
row, each wired alike by a TopMetal1 stub, TopVia1, Via4 and a Metal4 strap. Between the rows runs a
Metal2 bus stack in which each hold node, each bank gate line and each wiring replica lies between two
vss lines. Each bank plate carries its own track and share switches, its pmos device replica and two
Metal2 segments of the hold bus's own line between the same shields, as its eighth of the hold node's
wiring; their length was trimmed in place with the th bench on the extraction
(`doc/failures/th-layout-hold-wiring.md`). The masters and their dummies sit at the left between the
halves, with a substrate tie on vss beside them, and the slave and reset switches at the left end of
each half, each slave switch with a tie of its own beside it, joined to the stack's vss lines by a
Metal3 line.

Wiring capacitance of the shared nodes and bank plates, from the extraction in the clean-clone run
of 074d4a7, beside the estimates the schematic carried before the block was drawn (written by
`python3 layout/caps.py` from a bench's `cells.spice`; device and MIM capacitance not included):

| node | wiring, fF | of which to vss, fF | schematic estimate, fF |
|---|---|---|---|
| sep | 61.0 | 41.4 | 4.0 |
| sen | 61.5 | 40.2 | 4.0 |
| sop | 61.4 | 40.2 | 4.0 |
| son | 61.1 | 41.5 | 4.0 |
| trkp | 83.5 | 45.5 | 8.0 |
| trkn | 82.3 | 42.3 | 8.0 |
| bank plates (28), least to most | 11.94 to 12.10 | 8.30 to 8.55 | 0.5 |

## Figures

rx_th is drawn and every bench simulates its extraction; the other analog blocks are schematics.
"schematic, rx_th extracted" marks a figure of those schematics around the extracted rx_th. The
sign-off figures come from the whole `.ci/run` on a clean clone of commit 074d4a7, started on
2026-12-25 (see the README for its verdict and time). The lane ran on the codes that the logic found
on the model at each corner. The block benches are single runs outside the configuration, each on
the commit that its row names; rx_enc and rx_demux have not changed since those runs, and rx_comp's rows come from its present circuit.

| Figure | tt | slow | fast | Run | Source |
|---|---|---|---|---|---|
| Channel loss at 600 MHz | 14.25 dB | | | sign-off, channel bench | channel netlist |
| Return loss, worst to 600 MHz | 17.27 dB | 16.73 dB | 17.27 dB | sign-off, rl bench | schematic, rx_th extracted |
| Realised alpha error, rx_clk phases behind the pad | 0.0116 | 0.0127 | 0.0140 | sign-off, th bench | schematic, rx_th extracted |
| The same with the kit cells in rx_clk extracted | 0.0116 | 0.0134 | 0.0143 | sign-off, th bench in rx_th's own configuration | schematic, rx_th and kit cells extracted |
| The same with rx_clk's wiring raised by half | | | 0.0131 | th bench at clk_wire=1.5, signoff sim on the circuits of 77811e7, before the bank track gates were widened | schematic, rx_th extracted |
| Held common mode below vcm | 10.5 to 22.0 mV | 11.6 to 20.3 mV | 15.3 to 29.4 mV | sign-off, th bench | schematic, rx_th extracted |
| Realised alpha error in the lane bench (code 7 even and odd) | 0.0164 (0.863, 0.859) | 0.0546 (0.912, 0.930) | 0.0161 (0.862, 0.859) | sign-off, lane bench alpha run | schematic, rx_th extracted |
| ckp to master opening | 123.1 ps | 159.0 ps | 100.5 ps | sign-off, lane bench | schematic, rx_th extracted |
| Least rx_clk interlock margin | 22.9 ps | 28.2 ps | 18.6 ps | sign-off, clk_timing bench | schematic, rx_th extracted |
| The same with the wiring raised by half, and with the kit cells extracted | 25.4, 25.1 ps | 31.7, 30.3 ps | 20.4, 20.8 ps | sign-off, clk_timing bench in both configurations | as above |
| Share gate peak over the supply, least of six | 1.026 | 1.026 | 1.024 | sign-off, clk_timing bench | schematic, rx_th extracted |
| Share gate above 90% of the supply, least of six | 112.7 ps (6.73 time constants) | 160.6 ps (5.75) | 79.7 ps (7.19) | sign-off, clk_timing bench | schematic, rx_th extracted |
| Share time constant, one bank unit into a main hold | 16.8 ps | 27.9 ps | 11.1 ps | sign-off, clk_timing bench replica | kit devices |
| Main hold and bank freeze skew | 7.7 ps | 11.1 ps | 5.3 ps | sign-off, clk_timing bench | schematic, rx_th extracted |
| Tracking window, bank / main hold | 414 / 472 ps | 264 / 345 ps | 520 / 562 ps | sign-off, clk_timing bench | schematic, rx_th extracted |
| Comparator offset in operation after calibration, worst of 20 samples and seven positions | 3.70 mV | 5.25 mV | 3.50 mV | sign-off, offset bench, against each position's mismatch-free copy | schematic |
| Offset with the trim found at one end of the temperature range and read in operation at the other, worst of 20 samples | | 6.40 mV (5.75 mV the reverse) | | sign-off, offset bench with `--temperatures`, comparator 1 at ss and 1.14 V | schematic |
| SNDR, 0.9 full scale at 590.6 MHz, alpha 0 | | 19.98 dB | | sign-off, sndr bench | schematic, rx_th extracted |
| PRBS7 errors in compared bits, two runs a corner | 0 in 258 | 0 in 258 | 0 in 258 | sign-off, lane bench at the CDR's phase | schematic, rx_th extracted |
| Vertical opening at the shared node, transistors and model | 163.8 and 148.9 mV | 154.7 and 147.4 mV | 159.8 and 142.8 mV | sign-off, lane bench | schematic, rx_th extracted, and model |
| Least margin to the DFE's thresholds in operation, both runs, transistors and model | 76.8 and 72.2 mV | 76.1 and 73.4 mV | 74.5 and 70.8 mV | sign-off, lane bench at alpha 4, tap 0, at the CDR's phase | schematic, rx_th extracted, and model |
| Thresholds in operation, worst distance from (k-4) LSB | 6.24 mV | 3.01 mV | 9.41 mV | sign-off, lane bench threshold runs | schematic, rx_th extracted |
| Comparator trim step in place | 3.77 to 4.40 mV | 3.34 to 3.84 mV | 4.31 to 4.93 mV | sign-off, lane bench trim-step runs | schematic, rx_th extracted |
| Threshold in calibration on each comparator's own taps, from the latch's starting imbalance, positions 1 to 7 | +1.31 to -1.31 trim steps | +1.42 to -1.41 | +1.10 to -1.10 | sign-off, lane bench calibration walk, both banks within 0.006 step | schematic, rx_th extracted |
| CDR's phase from the model's eye centre | -27.6 ps | -40.9 ps | -32.1 ps | sign-off, model bench training | model |
| Model margin at the CDR's phase against the best phase, trained codes | 74.5 against 74.5 mV | 73.7 against 73.9 mV | 72.1 against 72.2 mV | sign-off, model bench, noise-free, 14 dB cable | model |
| Jitter tolerance at 1 and 10 MHz | 0.63 and 0.80 UI pp | 0.63 and 0.80 UI pp | 0.63 and 0.63 UI pp | sign-off, model bench, comparator noise alone, no random jitter | model |
| Front-end energy | 5.62 pJ/bit | 4.87 pJ/bit | 6.48 pJ/bit | sign-off, lane bench | schematic, rx_th extracted |
| Lane CPU a simulated UI, in CI | 5.57 s | 4.55 s | 6.34 s | the lane bench in CI beside the other benches | schematic, rx_th extracted |
| Alpha and tap settled from reset to the end of the margin scan, logic on the model | 8,827 words | 12,442 words | 15,890 words | sign-off, model bench, CDR from a quarter UI early | model |
| Model margin at the trained codes and at the best, 14 dB cable | 74.5 mV | 73.7 mV | 72.1 mV | sign-off, model bench, noise-free, alpha 4, tap 0, equal to the best | model |
| Horizontal opening at a 1e-12 estimate, 14 dB cable | 0.72 UI | 0.70 UI | 0.70 UI | sign-off, model bench, noise 1.17 / 1.35 / 1.04 mV plus a 10 mV offset, 2 ps jitter assumed | model |
| log10 error-rate estimate, 20 dB cable | -163.1 | -118.4 | -188.2 | sign-off, model bench, at the codes trained on that cable (alpha 5, tap 0), same noise, offset and jitter | model |
| Logic bench cases failed, outputs unknown after reset | 0 of 45 (9 margin misses, 2 listed misses), 0 | | | sign-off, logic bench | RTL and model |
| rx_dig routed | 12,109 cells, 165,622 um2 | setup 0.266 ns, hold 0.067 ns | setup 0.404 ns, hold 0.104 ns | sign-off, flow bench, timed at each library corner alone | routed logic, extracted |
| rx_th area, and the farthest part of an N+ Activ from a substrate tie (LU.b: 20 um) | 11,912 um2, 17.2 um | | | sign-off, drawn checks of rx_th's own configuration, and `layout/latchup.py` in `make layout` | extracted layout, and the GDS |
| SNDR at 0.75 / 0.8 / 0.85 full scale | | 16.75 / 18.59 / 19.59 dB | | make sndr-sweep, commit 0d6997b | schematic |
| Comparator trim step | 3.63 mV | 3.21 mV | 4.19 mV | comp_threshold block bench on commit 06e030d | schematic |
| Comparator resolution, 1 mV | 499 ps | 704 ps | 352 ps | comp_dynamics block bench on commit 06e030d | schematic |
| Comparator input noise, input switches included | 1.17 mV | | | comp_noise block bench on commit 06e030d, and the lane bench's noise run in CI | schematic |
| Encoder settling | 460 ps | 655 ps | 340 ps | enc_codes block bench on commit 2736d3c | schematic |
| rx_clk power | 5.55 mW | 4.78 mW | 6.42 mW | clk_timing block bench on commit d43ea79, before rx_clk carried wire loads | schematic |
| Transistors: rx_comp, rx_enc, rx_demux, rx_clk | 53 each, 144 each, 176, 552 | | | ngspice netlist expansion on commit ed8fe7b, and rx_comp counted on 06e030d (four input switches added, the two vmid switches gone); rx_clk keeps its count (two inverters a side added to its delay line, two removed) | schematic |
| Device instances of rx_top (transistors and kit resistors) | 1,893 | | | ngspice netlist expansion on commit ed8fe7b | schematic, before rx_th was drawn |
| rx_th devices | 224 transistors (one a finger) and 60 MIM units, against 96 transistors and 60 units in its schematic | | | extraction through signoff | extracted layout |

A short run proves no low error rate,
and the error rates of the model are estimates with the noise and jitter stated. The rows still open,
and the reason for each, are listed in `signoff/pending`.

## Plots

Each plot prints the run it comes from under it (`make plots`).

The channel's insertion loss, from an AC run of the channel netlist:

![channel loss](img/channel_loss.png)

The model's eye at the equaliser output, and the lane's shared-node samples at tt beside the model's:

![model eye](img/eye_model.png)

![lane eye](img/eye_lane.png)

Training from reset at tt on the model, and the error-rate estimate against the sampling time at the
trained codes:

![training trace](img/training.png)

![bathtub](img/bathtub.png)

rx_pi's DNL and INL over the 64 codes at each corner, from the pi bench:

![PI linearity](img/pi_linearity.png)
