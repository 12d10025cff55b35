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
 (placed at the phase that rx_dig's CDR holds on the model)

 clock path, built and judged as blocks, not yet in the lane:
 bench I/Q 1.2 GHz (0, 90, 180, 270) -- rx_pi (pi[5:0] from rx_dig, 64 steps a UI) -- ck/ckb -- rx_div (rst_n) -- ckp/ckn, ck2, ck4
```

## Training

The logic trains the receiver by itself after reset, and the datasheet gives its sequence, ports
and registers. The model bench and the lane bench both measure the blocks at their corner through
the netlists that signoff hands them: the delay from ckp to the master opening, the realised alpha
and gain of every code on both parities, the calibration walk of every comparator and the
comparator noise. They build the model on those figures and run rx_dig in Icarus through cocotb
against the model's front end (`model/plant.py`), which answers the logic's alpha, cal, sel and trim
lines a word at a time with each comparator's own noise.

After calibration the logic adapts alpha, the DFE tap and its data level by sign-sign LMS, and then
runs a margin scan over the neighbouring codes. The scan moves both DFE thresholds away from their
comparators by comparator pitches and trim steps until the PRBS checker sees a mismatch, and keeps the
codes whose eye is widest. Outside the scan every trim line holds its calibration code. The model
bench prints the model's noise-free margin at the trained codes beside its best over every alpha and
tap (`margin_shortfall_mv`, held by a project goal of 10 mV), and trains the logic again on the
20 dB cable for that cable's error-rate estimate.

In the lane bench the model calibrates on each comparator's measured threshold in calibration and
decides on the plan's thresholds in operation with the plan's trim step, so the lane's codes come
from a model with the plan's thresholds in operation. The bench then runs the whole transistor lane
twice on the alpha code, the tap and the 112 trim lines that rx_dig holds after training, and passes
the codes through the DFE RTL at the logic's tap and at each neighbouring tap where the model predicts
an open eye. It prints the least distance of the transistor samples of both runs from the threshold
in operation that the DFE decides on (`least_margin_mv`, held by a project goal of 40 mV). Beside the
lane runs it measures the thresholds in operation with the logic's trims and the trim steps at the
logic's alpha code, trains the logic again on the model with them, and prints whether that training
gives the same codes. The model bench skips the calibration walk and prints the thresholds in
calibration and the trim sign as defaults, because the share-crossing fault reruns it at every
corner.

## Offset calibration

Each comparator is calibrated on its own reference. With cal high its input switches take the signal
gates off the held inputs and put them on the taps that its reference pair sees, so both pairs weigh
the same voltage and the trim walk nulls the decision at the comparator's threshold itself, the gain
mismatch between the two pairs included. With cal low the signal gates return to the held inputs. A
calibration at zero input, as the comparator had before, left that gain mismatch untrimmed, and the
outer comparators' thresholds in operation sat up to 11.25 mV from their mismatch-free copies at fast
(`doc/failures/comp-gain-mismatch-in-operation.md`).

The offset bench (`benches/offset.py`) judges the offset row in operation. One ngspice transient,
driven through its standard input, holds the seven positions of a bank on their own tracked main holds
and ladder taps, and a mismatch-free copy of each (the kit's mm_ok=0 on every transistor of rx_comp).
The bench walks every comparator as rx_walk does, searches the thresholds in calibration of the two
codes where its decision reverses and keeps the nearer, and then searches its threshold in operation
at that code. The row takes the worse of the residual in calibration and the threshold in operation
less the ideal one, which is the copy's threshold in operation less its own residual in calibration.
With `--temperatures` the same bench calibrates comparator 1 and its copy at one end of the
temperature range and reads them in operation at the other, both ways (offset_over_temperature).

## Phase recovery

rx_dig finds its own sampling phase with a baud-rate Mueller-Muller CDR on the codes and the DFE's
decisions, and drives a 6-bit phase code (64 steps a UI) for a phase interpolator. The loop has a
proportional path and a frequency integrator, runs from the start of adaptation, and keeps running
through the margin scan, the PRBS check and lock. The margin scan sets a phase offset on the
detector beside alpha and tap. The interpolator is ideal on the model in this release: the model's
front end samples the pulse response at the code's phase, with a frequency offset and sinusoidal
jitter where a case asks for them. Both the model and the lane bench train the logic from a start a
quarter UI before the model's eye centre, and the lane runs its bench phases at the phase that the
CDR holds on the model. The model bench prints the margin there against the best over the UI at the
same trained codes (`cdr_margin_shortfall_mv`, held by a project goal of 10 mV) and the jitter
tolerance at 1 and 10 MHz; the logic bench locks from sixteen starting phases across the UI and runs
100,000 words after lock at +200 and -200 ppm.

The interpolator and the dividers are built in transistors and judged as blocks at every corner, but
the lane does not run on them yet. rx_pi mixes two adjacent quadrature phases, each slowed into a
60 fF shaping node, through sixteen tri-state cells a quadrant, and restores and splits the mix into
ck and ckb. The low quadrant bit is folded into the weights, so a quadrant change moves one cell,
and the code is retimed on the rising edge of ck, so that a change follows an output edge and the
next edge is the first at the new code. The pi bench steps the code once every two periods through
all 64 codes and both wraps and reads the rising edge of ck against the 0 degree input
(`benches/pi.sp`, written by `benches/pi_deck.py`). rx_div makes ckp/ckn through a copy of its
flops' slave stage and ck2 and ck4 from two dynamic flops clocked together on ck, with the logic's
reset retimed by two flops, and its bench drives the loads of rx_clk and rx_demux with a steady run,
two reset releases and 13 ps phase steps (`benches/div.sp`).

## Results

Each figure names the run that made it and whether it comes from the model, the schematic or an
extracted layout. rx_th is drawn: every bench of both configurations simulates its layout's
capacitance extraction (Magic, through signoff), while the other analog blocks are schematics, so
"schematic, rx_th extracted" below means those schematics around the extracted rx_th. Unless a row
says otherwise, the figures come from the whole `.ci/run` on a clean clone of commit 074d4a7
(2026-12-25), with shared/ beside it and an empty HOME. It ended SIGNOFF PASS for both
configurations after 79 minutes of CI wall time (about 35,300 CPU s, read from the machine's runnable
count every 10 s): all 27 rows of `signoff/gompae.toml` were met at every corner they hold, the three
flow rows and the nine rows of rx_pi and rx_div among them, all 15 project goals were met, its four
planted faults were caught (termination width, share crossing, tap sign, phase-detector sign), and
rx_th's own `signoff/rx_th.toml` passed DRC, LVS, extraction, its alpha row and its clock rows at
every corner, and its missing-via fault. `make layout` in the same run read LU.b on every part of
each N+ Activ of rx_th. CI's 79 minutes are within 120 but over the 30 aimed at (ci_time in
`signoff/pending`). The project's own items in `signoff/pending` (keys with no colon) are not judged
by signoff, and CI prints them; they stay open.

| Row | Limit | Figure (tt / slow / fast) | Run | Source |
|---|---|---|---|---|
| channel_loss | 14 to 14.5 dB at 600 MHz | 14.25 dB | channel bench | channel netlist |
| return_loss | at least 14 dB to 600 MHz | 17.27 / 16.73 / 17.27 dB | rl bench, rx_th at code 7 tracking | schematic, rx_th extracted |
| alpha_error | at most 0.04 | 0.0116 / 0.0127 / 0.0140 (code 7 0.864 / 0.888 / 0.861 even) | th bench, rx_th driven by rx_clk behind the pad, real comparators | schematic, rx_th extracted |
| alpha_error of rx_th's own configuration | at most 0.04 | 0.0116 / 0.0134 / 0.0143 | th bench in `signoff/rx_th.toml`, where the kit's standard cells inside rx_clk are simulated from their extracted layouts | schematic, rx_th and the kit cells extracted |
| offset | at most 10 mV, 20 mismatch samples | 3.70 / 5.25 / 3.50 mV, each worst one in operation (residual in calibration at most 2.25 / 1.95 / 2.45 mV) | offset bench, the seven positions of a bank against their mismatch-free copies | schematic |
| offset over temperature (project goal) | at most 10 mV, 20 mismatch samples at slow | 6.40 mV (calibrated at -40 C, read in operation at 125 C; 5.75 mV the reverse) | offset bench with `--temperatures`, comparator 1 at ss and 1.14 V | schematic |
| sndr | at least 16 dB at slow | 19.98 dB at 0.90 full scale | sndr bench, 128 samples of a 590.6 MHz tone, alpha 0 | schematic, rx_th extracted |
| prbs_errors, prbs_bits | 0 errors, at least 127 bits | 0 / 0 / 0 errors in 258 / 258 / 258 compared bits (274 simulated, two runs with bit 0 on each path) | lane bench, whole transistor lane at the phase the CDR holds on the model, on the logic's codes, codes through the DFE RTL | schematic, rx_th extracted |
| veye_agreement | at most 20% | 9.10 / 4.75 / 10.64 % (model 148.9 / 147.4 / 142.8 mV, transistors 163.8 / 154.7 / 159.8 mV) | lane bench, even start | schematic, rx_th extracted, and model |
| energy | at most 16 pJ/bit at tt | 5.62 (4.87 / 6.48 at slow / fast) pJ/bit | lane bench, even start | schematic, rx_th extracted |
| settle | at most 50,000 words | 8,827 / 12,442 / 15,890 words | model bench, rx_dig trained from reset in Icarus on the model of that corner with the CDR from a quarter UI early, to the end of the margin scan | model |
| heye (stretch) | at least 0.35 UI at a 1e-12 estimate, 14 dB cable | 0.72 / 0.70 / 0.70 UI | model bench, at the trained codes and the CDR's phase, comparator noise 1.17 / 1.35 / 1.04 mV rms plus a 10 mV offset, 2 ps rms jitter assumed | model |
| ber_20db (stretch) | log10 estimate at most -12, 20 dB cable | -163.1 / -118.4 / -188.2 | model bench, at the codes the logic trained to on the 20 dB cable (twinax14m, 19.95 dB), alpha 5, tap 0 at every corner, same noise, offset and jitter | model |
| logic_failures, logic_reset | 0 cases, 0 unknown outputs | 0 of 45 cases failed (9 margin misses and 2 listed misses, below), 0 unknown outputs | logic bench: Yosys, Verilator's lint, reset test and 45 cocotb cases around the model | RTL and model |
| flow_setup_slack, flow_hold_slack, flow_route_violations | at least 0 ns, at least 0 ns, 0 | setup 0.266 ns (slow; 0.404 ns at fast), hold 0.067 ns (slow; 0.104 ns at fast), 0 violations; 12,109 cells, 165,622 um2 | flow bench: rx_dig with the CDR through the stock OpenROAD flow, timed at slow and at fast, each with its Liberty alone, a 5% derate and the extracted SPEF | routed logic, extracted |
| rx_th layout | DRC and LVS | no DRC violation in the kit's deck, every part of each N+ Activ within 17.2 um of a substrate tie (LU.b: 20 um), 156 devices and 27 ports matched, 11,912 um2 | `signoff/rx_th.toml` (drc, lvs, pex), and `layout/latchup.py` in `make layout` | extracted layout |
| rx_clk interlock (project goal) | above 0 ps | 22.9 / 28.2 / 18.6 ps, and 25.4 / 31.7 / 20.4 ps with rx_clk's wiring raised by half; 25.1 / 30.3 / 20.8 ps with the kit cells extracted | clk_timing bench, in place at alpha 7, both parities | schematic, rx_th extracted (and the kit cells, in rx_th's configuration) |
| share gate peak (project goal) | at least 0.95 of the supply | 1.026 / 1.026 / 1.024, and 1.026 / 1.025 / 1.023 raised by half; 1.023 / 1.023 / 1.021 with the kit cells extracted | clk_timing bench, least of the six share gates | as above |
| share gate time above 90% (project goal) | at least 4 share time constants | 6.73 / 5.75 / 7.19, and 7.03 / 6.01 / 7.51 raised by half; 6.54 / 5.79 / 6.74 with the kit cells extracted (time constant 16.8 / 27.9 / 11.1 ps) | clk_timing bench, least of the six gates against one bank unit shared into a main hold | as above |
| main-hold reset gates (printed, no goal yet) | peak at least 0.95 of the supply; above 90% for at least 0.69 reset time constants | peak 1.034 / 1.032 / 1.031 (1.034 / 1.004 / 1.031 raised by half); 2.18 / 0.54 / 4.51 time constants, 2.05 / 0.36 / 4.37 raised by half (time constant 154 / 254 / 103 ps); with the kit cells extracted peak 1.032 / 1.028 / 1.029 and 2.19 / 0.52 / 4.58: missed at slow (main_hold_reset_slow) | clk_timing bench, least of rme and rmo against the reset switch into a main hold | schematic, rx_th extracted (and the kit cells, in rx_th's configuration) |
| pi_dnl, pi_inl, pi_monotonic, pi_glitches | within 0.5 step, within 3 steps, monotonic, 0 edges | DNL 0.136 / 0.192 / 0.216 steps, INL 0.185 / 0.348 / 0.530 steps, monotonic and 0 glitch edges at every corner; 0.97 / 0.74 / 1.22 mW | pi bench: every code up through the wrap and down through it, rising edge of ck against the 0 degree input | schematic |
| div_edges, div_reset, div_phase_steps, div_skew_ck2, div_skew_ck4 | 0 errors, held, followed, within 13 ps | 0 errors, held and followed at every corner; ck2 +5.6 / +9.0 / -4.7 ps and ck4 +7.1 / +10.5 / +7.1 ps from ckp; 0.43 / 0.37 / 0.48 mW | div bench: rx_div behind ideal interpolator edges in rx_clk's and rx_demux's loads, steady, two reset releases and 13 ps phase steps | schematic |
| alpha arrival spread (project goal) | at most 0.5 ns | 0.234 ns, worst line and corner | flow bench, from the zero-cycle data checks between the alpha lines | routed logic, extracted |
| cdr_margin_shortfall (project goal) | at most 10 mV, every corner | 0.04 / 0.17 / 0.05 mV: 74.5 / 73.7 / 72.1 mV at the CDR's phase (-27.6 / -40.9 / -32.1 ps from the model's eye centre) against 74.5 / 73.9 / 72.2 mV at the best phase, trained codes | model bench, noise-free margin on the 14 dB cable | model |
| cdr_lock_words, cdr_ppm_errors, cdr_ppm_words (project goals) | at most 50,000 words; 0 mismatches in at least 100,000 words | 15,157 words, worst of 16 starting phases; 0 mismatches in 100,000 words after lock at +200 and at -200 ppm | logic bench | RTL and model |
| lint_yosys, lint_verilator (project goals) | 0 | 0 problems, 0 warnings | logic bench, `check -assert` and `--lint-only -Wall` on rtl/ | RTL |
| jitter tolerance (printed) | | 0.63 / 0.63 / 0.63 UI pp at 1 MHz, 0.80 / 0.80 / 0.63 UI pp at 10 MHz, the largest sinusoidal jitter tried that kept the lock | model bench, comparator noise alone, no random jitter, 14 dB cable | model |
| margin shortfall (project goal) | at most 10 mV | 0 / 0 / 0 mV: trained alpha 4, tap 0 at every corner, the model's best, 74.5 / 73.7 / 72.1 mV | model bench, noise-free margin on the 14 dB cable at the trained codes and the CDR's phase against the best of every alpha and tap | model |
| least margin (project goal) | at least 40 mV | 76.8 / 76.1 / 74.5 mV (model at the same samples 72.2 / 73.4 / 70.8 mV), at the CDR's phase, -19.9 / -49.5 / -38.9 ps from the model's eye centre | lane bench, least distance of the shared-node samples of both runs from the threshold in operation that the DFE decides on, at the logic's codes and trims | schematic, rx_th extracted |
| thresholds in operation (project goal) | within 10 mV of (k-4) LSB | 6.24 / 3.01 / 9.41 mV | lane bench threshold runs with the logic's trims at its alpha code | schematic, rx_th extracted |
| neighbour taps (project goal) | 0 errors | 0 / 0 / 0 errors at taps -1 and 1, 258 bits each | lane bench, the lane's codes through the DFE RTL at each neighbouring tap that the model predicts open | schematic, rx_th extracted, and RTL |
| codes the logic found | | alpha 4, tap 0 at every corner, trims +1 at positions 1 and 2 and -1 at 6 and 7 of both banks (and +1 at position 3 of the odd bank at slow), settled after 12,875 / 8,800 / 8,966 words | lane bench training | model |
| training on the measured thresholds | same codes | alpha 4, tap 0 at every corner; the same trims at tt and fast, and at slow +1 at position 3 of the even bank as well, so measured_training_same is 1 / 0 / 1; the CDR then held -27.1 / -45.5 / -47.8 ps from the eye centre | lane bench, second training | model |
| 20 dB cable, trained codes | | alpha 5, tap 0 at every corner, locked, margin 41.5 / 41.2 / 40.3 mV, the model's best, heye 0.59 / 0.56 / 0.59 UI, CDR margin 0.09 / 1.89 / 0.33 mV short of the best phase | model bench, training_20db | model |
| sndr beside the row | | 16.75 / 18.59 / 19.59 dB at 0.75 / 0.80 / 0.85 full scale | make sndr-sweep at slow on commit 0d6997b's circuits | schematic, before rx_th was drawn |
| held common mode of the main holds | within 50 mV of vcm | 10.5 to 22.0 / 11.6 to 20.3 / 15.3 to 29.4 mV below | th bench | schematic, rx_th extracted |
| ckp to master opening | (model input) | 123.1 / 159.0 / 100.5 ps | lane bench clock run | schematic, rx_th extracted |
| in-place alpha, worst of codes and parities | within 0.04 of code/8 | 0.0164 / 0.0546 / 0.0161 (code 7 0.863 and 0.859, 0.912 and 0.930, 0.862 and 0.859; open at slow) | lane bench alpha run, code held 3.5 UI ahead, steps three samples apart | schematic, rx_th extracted |
| threshold in calibration | (model input) | positions 1 to 7 from +1.31 to -1.31 / +1.42 to -1.41 / +1.10 to -1.10 trim steps (position 4 at +0.002 / +0.003 / +0.002), the two banks within 0.006 of each other | lane bench calibration walk on each comparator's own taps, the zero of each latch's starting imbalance between the two codes where its decision reverses | schematic, rx_th extracted |
| trim step | (model input) | 3.77 to 4.40 / 3.34 to 3.84 / 4.31 to 4.93 mV | lane bench trim-step runs | schematic, rx_th extracted |
| lane CPU | at most 10 CPU s a simulated UI | 5.57 / 4.55 / 6.34 CPU s a UI in CI beside the other benches | lane bench, both lane runs | schematic, rx_th extracted |

The receiver's configuration simulates rx_clk's kit cells from the kit's SPICE and rx_th's own
configuration from their extracted layouts, and both meet the alpha row and the clock rows at every
corner. The clock rows are held in the receiver's configuration at rx_clk's estimated wiring and with
it raised by half, and in rx_th's with the kit cells extracted. The bank track gates' enable-side
PMOS were doubled in this run's circuits, so that the bank tracks 264 ps at slow against 247 ps
before, at a cost of 1.5 to 2.7 ps of interlock margin (`doc/failures/clk-bank-window-slow.md`).

One figure stays open. The lane's in-place alpha at slow reads code 7 0.037 and 0.055 above 7/8 on
its even and odd banks, where the th bench reads 0.888 and 0.883: the lane's alpha run steps the pads
three samples apart, and a bank, which has no reset and tracks for 264 ps at slow, keeps part of its
shared value into the next sample it takes (bank_memory_slow in `signoff/pending`). The lane still
keeps 76 mV of least margin there. The thresholds in operation meet their goal at every corner, with
the least room at fast (9.41 mV against 10). Each comparator is calibrated on its own reference taps,
and the bench reads its threshold in calibration as the zero of the latch's starting imbalance between
the two codes where its decision reverses; the outer positions sit 0.9 to 1.4 trim steps from their
taps, and the logic trims positions 1, 2, 6 and 7 a step (`doc/failures/threshold-in-operation-fast.md`,
`doc/failures/comp-gain-mismatch-in-operation.md`).

The lane's codes come from the logic trained on a model with each comparator's measured threshold in
calibration and the plan's thresholds in operation and trim step, and the least-margin goal is judged
on those codes as trained. A short run proves no low error rate, and ngspice's devices are silent in
transient. The error-rate figures are the model's estimates, with each corner's comparator noise from
the comparator noise deck, the worst offset that the offset row allows (10 mV) taken against every
sample, and 2 ps rms of sampling jitter assumed.

Each bench runs its own block decks: the model and lane benches both simulate their clock, alpha and
noise decks, and nothing is kept for another bench. signoff runs one bench a core, and rx_th's
configuration runs two at a time beside the receiver's at the same priority (at a lower one its
alpha run at tt once passed its 60 minutes). The lane, model and logic benches start several
simulations each, and each of those starts only while the machine has a core to spare, read from
the runnable count in /proc/loadavg (`benches/cores.py`), the lane bench's with two tasks to spare
since its chain is the longest: with every run let go at once, up to 40
tasks were runnable on the 8 cores and each simulation took up to twice its own CPU time, which made
an earlier clean-clone run take 99 minutes (`doc/failures/ci-oversubscribed-cores.md`). In the run of
074d4a7 the offset bench's 60 transients (20 samples a corner, 100 to 160 CPU s each) ran from the start,
beside the lane's runs, and ended 47 minutes in, the lane benches 53 to 62 minutes in, and the model benches, whose runs waited
behind the lane's, last at 71 minutes, so that the specification check took 72 minutes, and the
faults took 6 more. The lane bench's decks take their operating point from a start-up transient, and a
front-end deck whose start finds none runs again in 2 ns, then 0.5 ns steps, as alpha6 did at fast in
the lane and model benches of this run (`doc/failures/lane-start-up-operating-point.md`). The share-crossing fault
reruns the model bench at slow alone (`settle_slow`), and the tap-sign and phase-detector faults run
three logic cases (`benches/logic.py --cases`), which both faults fail.

The flow bench takes rx_dig through the stock OpenROAD flow on the kit's standard cells
(`flow/config.mk`, constraints in `flow/rx_dig.sdc`), repairing setup at the slow library corner and
hold at the fast one in one run, and then times the routed layout at each corner with that corner's
Liberty alone, because with both in one session the divided word clock's latency mixes them. The
datasheet gives the constraints and the layout. Three reductions in the adaptation loops first missed
setup at slow by up to 3.5 ns and were rewritten as trees, proven equal to the chains they replace
by induction in Yosys (`doc/failures/logic-word-clock-paths.md`); the logic bench's records are the
same as before the rewrite.

The logic bench runs Yosys (with `check -assert`), Verilator's `-Wall` lint, the reset test in Icarus
and 45 cocotb cases on Icarus around the model, with fixed seeds, in four processes side by side. The
figures below come from the logic bench in the clean-clone run of 3d066ea (463 CPU s, 1,632 s beside
the other benches, most of it waiting for cores). Margins are the model's noise-free margins on the trim lines that
the logic holds after training, with each seed's comparator offsets (12 mV rms), at the phase that the
CDR holds (mean over the words checked after lock): at the trained codes against the best alpha and
tap there, and at the trained codes against the best phase over the UI. Each case's CDR starts a
quarter UI before the model's eye centre unless the case says otherwise.

| Case | What it asserts | Result |
|---|---|---|
| converge_tt, _slow, _fast, each on seeds 7, 11 and 23 | on the 14 dB cable with that corner's block figures: locked with no other flag, settled within 50,000 words, no bit error in the 517 words checked after lock; both margins are recorded | every case locked at alpha 4, tap 0, the best codes at the held phase, with the held phase within 1.1 mV of the best over the UI; settled after 8,884 to 9,053 (tt), 10,421 to 13,395 (slow) and 12,730 to 14,853 (fast) words; margins 72.1 to 74.5 / 74.6 to 76.0 / 67.4 to 69.6 mV |
| converge_20db, seeds 7, 11 and 23 | the same on the 20 dB cable (twinax14m) at tt | locked at alpha 5, tap 0, the best, after 8,442 to 16,426 words; margins 41.7 to 42.4 mV |
| converge_short, seeds 7, 11 and 23 | the same on the 3 m cable (twinax3m, 4.3 dB) at tt | locked at alpha 0, tap 0 after 10,819 to 11,073 words, margin 79.0 to 80.4 mV at the held phase against 224.9 to 226.4 mV at the best phase: three margin misses (below) |
| converge_short5m, seeds 7, 11 and 23 | the same on the 5 m cable (twinax5m, 7.1 dB) at tt | locked at alpha 0, tap 0 after 10,597 to 11,459 words, margin 64.1 to 68.2 mV against 90.7 to 96.4 mV at tap +1 and 141.9 to 143.2 mV at the best phase: three margin misses, each on both figures |
| cdr_phase_0 to _15 | the tt case with the CDR starting at 16 phases evenly across the UI: locked alone, no bit error; the worst words from reset to lock are printed as `cdr_lock_words` | all locked at alpha 4, tap 0 after 8,771 to 15,157 words, held phase 0.453 to 0.533 UI, within 0.6 mV of the best over the UI |
| ppm_plus, ppm_minus | the tt case with the far end 200 ppm fast and slow: locked, then 100,000 words after lock with no checker mismatch and no loss of lock, the frequency word within 20% of 200 ppm | 0 and 0 mismatches in 100,000 and 100,000 words; FREQ -6,784 and +6,752 against -6,711 and +6,711 |
| cdr_out_of_range | the tt case at 1,000 ppm, beyond the frequency word's clamp: cdr_timeout alone | cdr_timeout after 66,260 words, FREQ -16,384 |
| cal_fail | one comparator 90 mV off, beyond the trim range: cal_fail alone, that trim at magnitude 15, every other inside the range | cal_fail after 1,024 words |
| beyond_reach | the 30 dB cable (twinax21m): adapt_timeout alone | listed miss: check_timeout at alpha 6, tap -1 (below) |
| eye_closed | the 50 dB cable (twinax35m), closed at every code: adapt_timeout, check_timeout or cdr_timeout alone, since the CDR cannot lock on a closed eye | cdr_timeout after 66,260 words |
| alpha_pinned | a bank that realises a third of each code's alpha on the 20 dB cable: adapt_timeout with alpha at 7 | listed miss: cdr_timeout with alpha at 7 (below) |
| error_rate | the 14 dB cable at tt with comparator noise raised to 42 mV rms, about 1e-3 bit errors at the best codes: one fault flag, not locked | lock_lost after 3 restarts, 33,791 words |
| relock | a burst of mirrored codes after lock at tt: the lock drops, training restarts and locks again once, with the settle count from reset | relocked, relocks 1, settle_words 17,953 |
| polarity | the pair swapped and CONTROL bit 3 set: locked, with the margins recorded as in the converging cases | locked at alpha 4, tap 0, the best (71.0 mV), scan score 30 |
| check_timeout | the pair swapped without bit 3: check_timeout alone | check_timeout after 7,324 words |
| trim_after_scan | from the end of the scan through CHECK and LOCKED the trim port holds the decode of the calibration codes | passed |
| restart | a start written to CONTROL in every state of the sequencer, SCAN among them: each training after it locks with the settle count from the start, and after the start in SCAN the scan stays stopped, with no done pulse and alpha and tap unchanged | passed |
| large_cal_code | a DFE comparator whose calibration ends at -12 steps: the scan's score is not cut by the trim's end stop | passed, score 28 as without the large offset |
| registers | through the top-level ports only: read-only registers keep their value through a write, writable ones read back, unused addresses read 0, with hold set a written alpha, tap and trim reach their ports and decisions | passed |

The bench prints `failures` (0), `margin_misses` (9) and `listed_misses` (2), and only `failures`
gates CI. A margin miss is a converging case whose trained margin falls more than 10 mV short of the
model's best, at the held phase or over phase, and a listed miss is a failing case kept in the bench
with its reason:

- converge_short_7, _11 and _23 and converge_short5m_7, _11 and _23 (margin misses): every held
  sample on those cables lies beyond the outer comparators, so every code is 0 or 7 and every term of
  the phase detector is zero; it sees only the few samples inside the flash's range away from the eye
  centre and holds the phase late. The scan gives every candidate its top score, so the logic keeps
  tap 0 where the model finds tap +1 wider on the 5 m cable (`doc/failures/logic-cdr-short-cable.md`,
  `doc/failures/logic-cdr-short5m.md`, `doc/failures/logic-short-cable-full-scale.md`).
- beyond_reach (listed miss): on the 30 dB cable the loops settle and the CDR locks, and the training
  ends in check_timeout at alpha 6, tap -1, not in adapt_timeout. The case stays, and eye_closed on the
  50 dB cable holds the time-out of a channel beyond reach.
- alpha_pinned (listed miss): the weak bank leaves a long post-cursor tail that biases the phase
  detector, the CDR is not locked at the adaptation time-out, and the training ends in cdr_timeout
  (`doc/failures/logic-cdr-weak-bank.md`).

## Crossed corners

The receiver's blocks were also run outside CI at the crossings that the specification's ranges
allow: slow and cold (ss, 1.14 V, -40 C, wcs), fast and hot at low supply (ff, 1.14 V, 125 C, bcs),
and the passives against the transistors (ss with bcs at 1.14 V and 125 C, ff with wcs at 1.26 V and
-40 C). `make crossed` runs the clk_timing, th, rl and offset benches there from
`signoff/crossed.toml`; the locked corners are unchanged. The clk_timing, th, rl and offset rows below
come from `make crossed` on commit 3db1fdd (rx_th extracted, the other blocks as schematics, 20
mismatch samples a corner for the offset); the other rows ran on the circuits before commit d43ea79,
with rx_th as a schematic, or on the comparator of commit 06e030d where the row says so.

| Bench | Worst figure at the crossings | Limit or plan | Run |
|---|---|---|---|
| clk_timing | least interlock margin 18.5 ps (ff with wcs; 32.3 ps at slow and cold, 22.6 ps fast, hot and low, 28.2 ps ss with bcs), share gates at 1.018 of the supply or more and above 90% of it for 5.68 share time constants or more | margins above zero, peak 0.95, 4 time constants | commit 3db1fdd |
| th, alpha_error | 0.0157 (ff with wcs), 0.0156 fast, hot and low, 0.0047 slow and cold, 0.0050 ss with bcs | 0.04 | commit 3db1fdd |
| rl, return_loss | 16.56 to 17.14 dB | at least 14 dB | commit 3db1fdd |
| offset, 20 samples | 4.00 mV slow and cold, 4.19 mV fast, hot and low, 4.63 mV ss with bcs, 3.50 mV ff with wcs, every worst one in operation | at most 10 mV | commit 3db1fdd |
| sndr | 19.0 to 20.0 dB | at least 16 dB | before d43ea79 |
| enc_codes, demux_order | no wrong code or word | | before d43ea79 |
| comp_threshold | trim step 2.27 mV at slow and cold (codes 15 at +33.4 and -34.6 mV) | plan 4 mV +-30% | comparator of 06e030d |
| comp_dynamics | 813 ps to resolve 1 mV at slow and cold | | comparator of 06e030d |
| rx_clk alpha steps (a scratch deck that steps alpha through rx_clk, not kept in the project) | every share follows the code two captures later at slow and cold and at fast, hot and low | | d43ea79 |

Three things stand in `signoff/pending`: the trim step at slow and cold (trim_step_slow_cold), rx_clk's
block benches that still take a DC operating point and find none at slow and cold
(clk_slow_cold_operating_point), and clk_alpha.sp, which takes its alpha change time from the supply
and so misses its target at fast, hot and low supply (clk_alpha_bench_fast_hot_low).

## Using it

Two commands do the whole set-up on a fresh machine of this kind:

| Command | What it does |
|---|---|
| `make lane` | runs the whole transistor lane at the typical corner through `signoff sim` and prints its figures |
| `make check` | runs the unit tests, builds the rx_th layout, then `signoff run` on `signoff/gompae.toml` and, beside it, on rx_th's own `signoff/rx_th.toml`, and prints the open items |

Both install the Python packages in `requirements.txt` first, and `.ci/run` checks the tools and calls
`make check`. Three sweeps stay outside CI, and their results are kept in the documents; the logic
bench can be run alone, and the plots are drawn from a run's folders:

| Command | What it does |
|---|---|
| `make reference` | runs every solver candidate of the lane decks against a tight reference at every corner (several CPU hours); `doc/solver_reference.md` keeps the comparison |
| `make sndr-sweep` | runs the sndr bench at slow at 0.75, 0.8, 0.85 and 0.9 of full scale |
| `make crossed` | runs the clk_timing, th, rl and offset benches at the four crossed corners of `signoff/crossed.toml` |
| `make flow` | runs the flow bench alone: rx_dig through the stock OpenROAD flow, timed at slow and fast (about 20 minutes on a quiet machine, detailed routing on FLOW_CORES threads) |
| `make logic` | runs the logic bench alone: Yosys, Verilator's lint, the reset test and the 45 cocotb cases around the model (8 CPU minutes; 27 minutes in the clean-clone run of 3d066ea, most of them waiting for cores beside the other benches) |
| `make plots SOURCE='...'` | redraws the plots from the folders that `make check` leaves, with SOURCE printed under each |

The project needs these tools, which the machine provides: `signoff` (the project's sign-off
command), ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT`, KLayout (the kit's PCells and DRC
deck), Magic and Netgen (LVS and extraction through signoff), Icarus Verilog, Yosys with its built-in
read_slang, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME` (the flow bench), and Python 3 with numpy, scipy, matplotlib, pytest, cocotb and gdstk (installed from
`requirements.txt`). Only a last line of `SIGNOFF PASS` from `signoff run` is a
sign-off. `SIGNOFF OPEN` means that everything that failed is on the list of open items in
`signoff/pending`, which is not a sign-off.

## Layout of the project

| Folder | Contents |
|---|---|
| `circuits/` | one SPICE subcircuit a block: rx_pad, rx_th, rx_ladder, rx_comp, rx_enc, rx_demux, rx_clk, and rx_pi and rx_div, which the lane does not use yet; `rx_fe.sp` and `rx_top.sp` only wire them together with estimated wire loads |
| `layout/` | `rx_th.py`, the gdstk script that draws rx_th on the kit's PCells (`make layout`), `caps.py`, which reads the wiring capacitance of its shared nodes and plates from the extraction, and `latchup.py`, which `make layout` runs to read the latch-up rule LU.b on every part of each N+ Activ |
| `benches/` | ngspice bench decks (the pi bench written by `pi_deck.py`, with its post script `pi.py`), the channel (and its 20 dB and 30 dB versions) and bench transmitter, the lane and model bench script `lane.py`, the logic bench `logic.py` and its training runner `training.py`, `cores.py`, which starts their simulations only while the machine has a core to spare, the SNDR post script and the solver comparison |
| `model/` | the bit-by-bit link model in Python, and `plant.py`, the word-by-word front end that answers the logic in cocotb |
| `flow/` | the flow bench `run.py`, its flow settings, timing constraints and timing script, and the kit buffer that carries the word clock |
| `rtl/` | SystemVerilog of rx_dig: gearbox, look-ahead DFE, Mueller-Muller CDR, sequencer, offset calibration, trim decode, sign-sign LMS, margin scan, PRBS checker and registers |
| `sizing/` | the gm/ID, capacitance, switch and delay sweeps of sg13_lv and their tables |
| `signoff/` | the receiver's and rx_th's sign-off configurations, the crossed-corner configuration, the copy of the locked limits, and the open items |
| `tests/` | unit tests, the cocotb cases and reset testbench of the logic in `tests/logic/`, test inputs in `tests/cases/` (the logic cases with their generator) and planted faults in `tests/faults/` |
| `doc/` | datasheet, design review, design failures met and plots |

## Plots

Each plot prints its source under it, and `make plots SOURCE='...'` redraws them from the folders
that `make check` leaves.

- `doc/img/channel_loss.png`: the channel's differential insertion loss (`doc/img/channel_loss.py`,
  an AC run of `benches/channel_10m.sp`).
- `doc/img/eye_model.png`: the model's eye at the equaliser output at tt with its plan parameters
  (`doc/img/eye_model.py`).
- `doc/img/eye_lane.png`: the shared-node samples of the even-start lane run at tt, transistors beside
  the model (`doc/img/eye_lane.py` reads the `eye.json` that the lane bench leaves in its run folder).
- `doc/img/cdr_lock.png`: the phase that the CDR holds on the model, its code and the equaliser codes
  from reset to lock, from the model bench at tt (`doc/img/cdr_lock.py` reads its training trace).
- `doc/img/training.png` and `doc/img/bathtub.png`: alpha, tap and the mean error sign against words
  from reset through the sign-sign loops and the margin scan, and the error-rate estimate against the
  sampling time on the 14 dB cable at the trained codes, both from the model bench at tt
  (`doc/img/training.py` reads its run folder).
- `doc/img/pi_linearity.png`: rx_pi's DNL and INL over the 64 codes at each corner, from the pi
  bench's curves (`doc/img/pi_linearity.py`).
- `doc/img/rx_th_layout.png` and `doc/img/rx_dig_layout.png`: the drawn rx_th and the routed rx_dig of
  the flow bench (`doc/img/layout.py` renders `build/gds/rx_th.gds` and the flow's `6_final.gds` with
  KLayout).

All of them were drawn from the clean-clone `.ci/run` of commit 3d066ea, which each plot but the two
layouts names under it.
