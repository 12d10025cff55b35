Design review
=============

The plan was reviewed twice before design work, independently of its drafting, by working
concrete cases through it. Each finding below is kept with its failing case, its severity,
the fix taken and the test or run that covers it. A finding whose part is not built yet names the
key under which it waits in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Alpha drifts with the MIM corner, since cap_cmim moves by 10% against MOS and wire
       capacitance (code 7 realised 0.902 at slow and 0.844 at fast).
     - serious
     - C_P held to 15% of C_M, bank units carry a device replica of the main node's mix, units
       sized at the midpoint of slow and fast.
     - th bench (row alpha_error, every corner, on rx_th extracted from its layout, in signoff/gompae.toml
       and in rx_th's own signoff/rx_th.toml); the lane bench's in-place alpha run at every corner; the
       drawn bank plates carry their eighth of the hold node's wiring as two replica segments
   * - R2
     - Tracking settling was miscounted, so 2 to 10% of the previous shared value stayed in the
       next sample.
     - serious
     - Every hold is reset to vcm before it tracks, bank tracking is gated by alpha, and the
       budget counts master, slave, source and pad.
     - benches/blocks/th_track.sp at slow (main hold and bank time constants 70.2 and 69.0 ps, tracking errors 0.131% and 0.130%); th bench
   * - R3
     - The timing inside one UI did not fit at slow.
     - serious
     - Every edge is one gate delay from the last, and the main hold is split into even and odd
       holds behind one full-rate master switch.
     - clk_timing bench at every corner of both configurations (rows clk_interlock, share_gate_peak, share_gate_time_constants); the lane bench at every corner
   * - R4
     - Bottom-plate sampling left the main hold floating through the share.
     - serious
     - Dropped. One series master switch per side sets every sampling instant.
     - the lane bench's clock run logs the smp edge of each parity (the hold-gain block bench that
       also read the even-to-odd skew of the held instants was removed)
   * - R5
     - An operating point taken at the first bit charged the coupling capacitors one amplitude
       off, and about half the bits failed.
     - serious
     - The transmitter sits at differential zero for the operating point and starts PRBS7 at
       time zero, and the coupling is at least 10 nF.
     - lane bench at every corner: the transmitter sits at differential zero for the operating point and starts PRBS7 at time zero
   * - R6
     - Offset calibration never finished, because comparator noise against a 4 mV step made an
       even split a matter of luck.
     - serious
     - The trim stops at the first reversal of the majority and keeps the code nearer an even
       split.
     - logic bench, cases converge_tt, converge_slow and converge_fast on model comparators with
       their measured noise and fixed-seed offsets of 12 mV rms (the worst threshold in calibration
       falls from about 18 mV to 2.1 to 2.6 mV), and case cal_fail with one offset beyond the range
   * - R7
     - A channel beyond reach ended with no time-out flag.
     - serious
     - A loop held at an end stop while still pushing outward counts as not settled, and the
       PRBS check has its own time-out.
     - logic bench, case beyond_reach on a 30 dB cable (adapt_timeout) and case check_timeout. On
       that cable the loops do not reach an end stop: alpha wanders without three turn-backs in a
       row within the time-out, and with a smaller alpha step they rest on a closed eye and the PRBS
       check ends in check_timeout instead (doc/failures/logic-beyond-reach-settles.md)
   * - R8
     - 180 lane bits could not give 127 compared bits after 54 UI of flight and the latency.
     - serious
     - The lane starts its bench phases six UI before bit 0 reaches the sampler, so the flight costs
       no bits, and it runs twice with 137 bits a run (case S2), each run comparing 129.
     - rows prbs_bits_tt and prbs_bits
   * - R9
     - The model's sampling phase left out the clock path, so the lane sampled 0.2 to 0.4 UI
       late.
     - serious
     - The delay from ckp at the input of rx_clk to the opening of the master switch is measured
       at each corner and added to the model's phase.
     - lane bench at every corner: the clock run measures ckp to master opening, and the model adds it to its phase
   * - R10
     - Alpha from the 150 MHz domain could change in mid-share.
     - minor
     - rx_clk retimes alpha at the end of a share.
     - benches/blocks/clk_alpha.sp, alpha changed in mid-run; the lane bench's alpha run checks the share pulses against the code
   * - R11
     - During calibration a shorted shared node kept its power-up charge.
     - minor
     - cal holds the main holds in reset to vcm.
     - benches/blocks/clk_cal.sp, cal held high
   * - R12
     - The plan contradicted itself on whether a comparator evaluates during a share.
     - minor
     - The share ends before the comparator pulse.
     - clk_timing bench, row clk_interlock (share_comp and share_comp_odd: the share ends before the
       comparator clock of its parity)
   * - R13
     - Kickback from comparators that resolve together shifts the outer thresholds by up to
       about 15 mV, which a single-comparator bench never sees.
     - minor
     - Thresholds are measured in place on each bank and the model takes them.
     - the lane bench's threshold runs at every corner, on each bank with the ladder and all seven comparators
   * - R14
     - The ideal 128-point SNDR of 3 bits dips to 16.7 dB at 0.75 full scale.
     - minor
     - Hold gain at 591 MHz of at least 0.97, and the SNDR from 0.75 to 0.9 full scale recorded
       beside the row.
     - sndr bench at slow (row sndr), make sndr-sweep from 0.75 to 0.9 full scale; the hold-gain
       block bench ran on ideal phases and was removed, and no bench reads the hold gain now
   * - R15
     - Trim codes found on the model fit the lane only if the model holds the lane's own
       comparators.
     - minor
     - In-place thresholds, trim step and trim sign are model parameters.
     - the lane bench's threshold, trim-step and calibration runs at every corner, which the model takes
   * - R16
     - The LSB was to be set by the model, but rx_ladder has no control port.
     - minor
     - The model picks it once and it is fixed in rx_ladder.
     - rx_ladder fixed at 40 mV; the model's LSB survey (model/search.py) finds no reason to move it
   * - R17
     - The data level of the sign-sign error was unstated, and at 2 LSB one channel gave no
       alpha gradient over codes 3 and 4.
     - minor
     - The model checks that the alpha gradient changes sign once over the codes.
     - model/search.py checks the alpha gradient over the codes; the model bench's settle row at
       every corner trains the logic at its one data level
   * - R18
     - The CPU budget left out the offset, sndr and th benches, the logic bench and the faults.
     - minor
     - The budget names them.
     - the lane bench's CPU figures; CI's wall time printed by .ci/run (pending key ci_time)

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - A freshly reset main hold joins the other parity's frozen sample on dies whose delays fall
       between tt and slow, and drains it.
     - serious
     - rx_clk interlocks the phases in logic: tme rises only after tmo and every tbo have fallen, and tmo only after tme and every tbe.
     - clk_timing bench, row clk_interlock at every corner of both configurations (interlock_tmo and
       interlock_tme among its margins); the lane bench at every corner
   * - S2
     - 127 compared bits test each PRBS7 pattern on only one of the two interleaved paths.
     - serious
     - The lane runs twice at every corner, with bit 0 on the even path in one run and on the odd path in the other, and each run compares at least 127 consecutive bits.
     - lane bench, rows prbs_bits_tt and prbs_bits
   * - S3
     - Sign-off loads a different data level at each corner, but a part does not know its
       corner.
     - serious
     - One data level of 2 LSB serves every corner in the model; the logic takes it as one reset value.
     - rx_dig's LEVEL register resets to 2 LSB; the model bench and the lane bench train from reset
       at every corner with that value

Review after the first lane
---------------------------

The first transistor lane was reviewed against its netlists, benches, waveforms and figures, and the
changed plan was read once more, independently of its drafting.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R19
     - The lane cost 25 to 31 CPU s a simulated UI and CI 80 to 106 of its 120 minutes, with half
       the rows still to come.
     - serious
     - Full-precision deck times, the trim decode moved into the logic, encoders and demux cut from
       1,544 to 464 transistors, rx_clk's twelve kit flops replaced by a 14-transistor flop on two
       non-overlapping phases (740 to 552 instances), the decks' steps chosen against a tight reference,
       threshold runs aimed from the plan's ladder, and the lane runs started beside the threshold runs.
     - the lane bench's cpu_s_per_bit at every corner; CI's wall time printed by .ci/run; pending key ci_time
   * - R20
     - The th bench drove ideal phases at the plan's times, so the bank tracked 413 ps at slow where
       rx_clk gives 244 ps, and a comparator replica stood in.
     - serious
     - The th bench drives rx_th from rx_clk through the bench phases, with the transmitter, the
       pad and the real comparators, and reads at the comparator edge.
     - th bench, row alpha_error at tt, slow and fast, on the extracted rx_th
   * - R21
     - The lane's alpha run changed the code half a UI before its block, so the even gain sample
       used the previous code.
     - serious
     - Each code starts three and a half UI before the first sample read under it, and the run
       fails unless the share pulses after every sample read match the code.
     - the lane bench's alpha run at every corner
   * - R22
     - The bank units froze 5 to 25 ps before the main hold.
     - serious
     - Every bank gate takes the main hold's own track pre-driver, so both freeze on one edge; bit
       2's bank track driver is sized up for the wiring of its drawn gate line.
     - clk_timing bench (freeze_skew_even and freeze_skew_odd, printed at every corner, rx_th
       extracted); th bench on the extracted rx_th
   * - R23
     - Six time constants cannot be had in the realised windows at slow.
     - serious
     - The bank has no separate reset and tracks with a matched time constant, so the shortfall
       cancels in alpha where both settle. Its window is shorter than the main hold's (264 against
       345 ps at slow, F5 below), and at slow it does not settle (R63).
     - th bench at slow; benches/blocks/th_track.sp
   * - R24
     - The master's charge lowered the held common mode by 100 to 170 mV, and the outer comparators
       switched at 0.7 to 0.9 of their reference.
     - serious
     - A dummy on the complementary phase takes the master's charge.
     - the th bench's held common mode; the lane bench's threshold runs and the goal on row threshold_in_operation
   * - R25
     - The 100 ps maximum step scattered the sampling pedestal by 2.7 to 10.6 mV.
     - serious
     - Block-measurement decks at 10 ps and lane decks at 20 ps, chosen against a reltol 1e-4
       reference.
     - doc/solver_reference.md and make reference (tt, slow and fast run; tt and fast before the settings fault in doc/failures/reference-thread-settings.md was fixed)
   * - R26
     - The rl bench carried a stale replica of rx_th.
     - serious
     - The real rx_th sits behind the pad in its heaviest tracking state.
     - rl bench, row return_loss, and the termination-width fault
   * - R27
     - Gains were divided by half the EMF, not by the pad voltage.
     - serious
     - The alpha run refers each gain to the simulated pad voltage.
     - the lane bench's alpha run; row veye_agreement
   * - R28
     - In-place thresholds were read on a 10 mV grid at code 0.
     - serious
     - Bracketing runs at the lane's code, first aimed at (k-4) LSB of the ladder, until every threshold lies in a 2 mV bracket, whose middle is then within 1 mV.
     - the lane bench's threshold runs at every corner
   * - R29
     - The DFE never acts in transistors, because tap 0 is chosen at every corner.
     - serious
     - The lane's codes also go through the DFE RTL at a tap one step away.
     - the lane bench at every corner runs its codes through the DFE RTL at each neighbouring tap
       where the model predicts an open eye; figure neighbour_tap_errors, held at 0 by a goal
   * - R30
     - Two published figures (0.81 UI and log10 BER -406) came from no run.
     - serious
     - Removed from the README and the datasheet until the model bench prints them.
     - the model bench prints heye_ui and log10_ber_20db at every corner with the measured
       comparator noise, the 10 mV offset that the offset row allows and 2 ps of assumed jitter
   * - R31
     - Model inputs stood at plan defaults without saying so.
     - minor
     - The lane log lists every model input still at its plan default.
     - the model bench prints every input still at a plan default as a default_ figure, and
       lane.log lists them; pending keys sampling_jitter and model_tracking_windows
   * - R32
     - make check stopped on a fresh machine at "No module named pytest".
     - minor
     - make check and make lane install requirements.txt first.
     - .ci/run on a clean clone with an empty HOME
   * - R33
     - Two pending reasons were untrue, and CI's time was not listed.
     - minor
     - Reasons rewritten, and a project row for CI's time.
     - signoff/pending, key ci_time
   * - R34
     - Encoders and demux could not reach 700 transistors in kit cells with bubble correction.
     - minor
     - Custom gates, pass-gate stores and latches: 144 transistors an encoder and 176 for the demux.
     - benches/blocks/enc_codes.sp and demux_order.sp at tt, slow and fast; the lane bench
   * - R35
     - Calibration trims where the comparator is not used, and the model held only thresholds in
       operation.
     - serious
     - The model holds each comparator's threshold in calibration as well, calibrates on it, and
       decides on the threshold in operation.
     - the lane bench's calibration walk and threshold runs at every corner; the logic trains
       before the lane runs on a model with the measured thresholds in calibration and the plan's
       in operation, and again after them on the measured thresholds in operation (pending key
       training_on_measured_thresholds)
   * - R36
     - The RTL's trim decode could differ from the bench's.
     - serious
     - The lane's ta and tb lines come from the logic's own trim port.
     - the lane bench at every corner drives the 112 lines that rx_dig's trim port holds after
       training, and the model reads the lines, not the codes, with the measured trim steps
   * - R37
     - A clocked comparator has no small-signal gain at its operating point.
     - minor
     - The comparator noise comes from a .noise run of the input stage at mid-integration.
     - the model and lane benches run benches/blocks/comp_noise.sp with each corner's models and
       the model takes its figure (1.09 mV at tt)

Review after the logic and the layout
-------------------------------------

The landed lane was read and run again after the logic and the layout of rx_th: a clean-clone run,
three readings (circuits and layout, logic and model, documents and tests), and transistor lanes and
trainings on cases that the benches did not hold. A second reading of the changed plan added R53 to
R57. The repairs of rx_clk, the shared-node route, the trim over temperature and CI's time are in the
rows below; a finding still open names its key in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R38
     - On a short cable every one sat above the 2 LSB data level, the alpha update at code 0 pushed
       down, the end-stop rule counted the loop unsettled, and training ended in adapt_timeout with
       a wide-open eye.
     - serious
     - The end-stop rule holds only at alpha 7 and at either end of the tap; alpha held at 0 while
       pushing down counts as settled.
     - logic bench: converge_short_7, _11 and _23 on the 3 m cable (locked at alpha 0), alpha_pinned
       (a bank that realises a third of each code, adapt_timeout at alpha 7), eye_closed on the 50 dB
       cable (check_timeout)
   * - R39
     - The trained codes were not the best: at tt tap -1 (37 to 41 mV) where tap 0 keeps 70 to 74 mV,
       and at slow alpha 3, tap -1, where the transistor lane kept 29.9 mV of least margin against
       73.8 mV at alpha 4, tap 0.
     - serious
     - A margin scan after the sign-sign loops keeps the neighbouring code whose eye, measured by the
       PRBS checker's count at offset DFE thresholds, is widest; each loop hands on the code it dwelt
       on longest.
     - logic bench: converge cases on three seeds at tt, slow and fast, each printing the model's
       margin at the trained codes beside the best (margin misses listed); model bench
       margin_shortfall_mv at every corner (goal 10 mV); lane bench least_margin_mv at every corner
       (goal 40 mV)
   * - R40
     - On the 20 dB cable training ended in adapt_timeout at alpha 7 while alpha 5, tap 0 keeps
       40 mV, and ber_20db was printed at the model's own choice.
     - serious
     - The data level follows the data between 1 and 3 LSB, and the model bench trains the logic on
       the 20 dB cable and gives its estimate at the trained codes.
     - logic bench converge_20db_7, _11 and _23; model bench training_20db with alpha_20db, tap_20db,
       locked_20db and log10_ber_20db at every corner
   * - R41
     - The bit-2 share gate is a runt at fast with the kit cells inside rx_clk extracted (63 ps at
       half swing, 1.17 V peak), and code 7 reads 0.833.
     - serious
     - Two kit inverters lie between d2 and the share-end tap of rx_clk's delay line, and the line
       ends two stages earlier so that the main hold reset keeps its place. Each share gate peaks at
       1.02 of the supply or more and stays above 90% of it for 5.7 share time constants or more at
       every corner, with the kit cells extracted and with rx_clk's wiring raised by half.
     - clk_timing bench rows share_gate_peak and share_gate_time_constants in both configurations
       (the receiver's at clk_wire 1 and 1.5); th bench row alpha_error in both configurations;
       doc/failures/clk-share-runt.md
   * - R42
     - No internal net of rx_clk carries a wire load.
     - serious
     - Every net of rx_clk carries an estimated wire load from a floor plan beside rx_th's left edge
       (datasheet, floor plan and wiring of rx_clk), scaled by the parameter clk_wire. With the
       loads raised by half the th bench at fast reads alpha_error 0.0131 and the interlock margins
       stay at 21.8 ps or more.
     - clk_timing bench at clk_wire 1.5 at every corner in CI; th bench at fast with clk_wire=1.5
       through signoff sim on commit 77811e7
   * - R43
     - Code 7 spans 0.833 to 0.911 over corners, and the shared-node route outside rx_th is estimated
       at 6 fF against the drawn bus density.
     - serious
     - The shared-node route is estimated at 30 um of the hold bus's 0.6 fF/um (18 fF a node), and
       each bank plate's replica segments were trimmed in place from 13.3 to 11.3 um, which centres
       the th bench's spread: code 7 reads 0.864 / 0.887 / 0.860 (tt / slow / fast) in the
       receiver's configuration. The lane's in-place alpha run, whose steps are three samples apart,
       read code 7 up to 0.944 at slow, because a bank keeps part of its shared value over its
       shorter track window there. With the bank track gates' enable-side PMOS doubled the bank
       tracks 264 ps at slow against 247 ps, and code 7 reads up to 0.930 in the clean-clone run of
       074d4a7; that stays open.
     - th bench row alpha_error in both configurations (0.0116 / 0.0127 / 0.0140 and 0.0116 / 0.0134
       / 0.0143 in the clean-clone run of 074d4a7); the lane bench's in-place alpha run at every
       corner (0.0164 / 0.0546 / 0.0161, pending lane_in_place_alpha_slow and bank_memory_slow);
       doc/failures/clk-bank-window-slow.md
   * - R44
     - The comparator trim is calibrated at one temperature, and at ss its step moves from 2.40 to
       3.31 mV between -40 and 125 C.
     - serious
     - An offset case calibrates at -40 C and reads at 125 C at ss and 1.14 V, and the reverse. The
       worst of 20 samples was 9.30 mV, within the 10 mV row with almost no margin. Three trims were
       tried in place of the PMOS units; the best, a switched 0.35 fF linear unit, needs a drawn
       capacitor and is not in the product. With each comparator calibrated on its own taps and read
       in operation against its mismatch-free copy, the worst is 6.40 mV in the clean-clone run of
       074d4a7.
     - offset bench with --temperatures, row offset_over_temperature at slow;
       doc/failures/trim-over-temperature.md; pending trim_step_slow_cold
   * - R45
     - clk150 reached no port, so a host could not clock the register port.
     - serious
     - clk150 is an output of rx_dig, and word, bits, flags and the register port are on it.
     - logic bench registers case (top-level ports only), reset test (clk150 among the outputs
       checked for unknowns), Yosys
   * - R46
     - LOCKED was final, so nothing reported a lost link, and a swapped pair ended in check_timeout
       with no polarity register.
     - minor
     - Loss of lock restarts training, at most three times before lock_lost; CONTROL bit 3 mirrors
       the codes.
     - logic bench relock (a burst after lock, relocked once, counts from reset), error_rate (about
       1e-3 bit errors, ends in lock_lost), polarity (swapped pair with bit 3, locked),
       check_timeout (swapped pair without it)
   * - R47
     - Figures without a run or from circuits that have changed since, plots without their source,
       unmarked generated cases, a test that cannot fail, a silent corner default.
     - minor
     - Figures name their runs and circuits: the block benches' rows in the datasheet and the
       crossed-corner table carry the commit they ran on, the review rows cite the clean-clone run
       of 7d1f06f or their own runs, each plot prints its source and make plots requires one, the
       logic cases carry their generator, the test that could not fail now compares the CPU figure
       with the process's own, and the lane bench fails without a corner like its other inputs.
     - tests/test_readout.py (CPU figure against the children's rusage), tests/test_lane.py (missing
       SIGNOFF_CORNER fails), tests/cases/logic_*.json (generator key); README, datasheet and plots
       as of the run of f630723
   * - R48
     - The kit's install path is written into decks and script fallbacks.
     - minor
     - Every deck includes the kit's cells from $PDK_ROOT, which ngspice expands, and the sizing,
       layout and plot scripts stop with a message when PDK_ROOT is not set.
     - the decks as run by signoff in CI (signoff drops their kit includes and supplies its own); a
       deck run by hand with a wrong PDK_ROOT stops on the include
   * - R49
     - The hold-gain bench runs on ideal phases, SNDR and alpha see no mismatch, banks keep about 1%
       of the crossed value at slow, and the offset bench holds its input through the pulse.
     - minor
     - The hold-gain bench is removed. The bank's track window at slow is 264 ps against 247 ps, after
       three attempts on it (the enable-side PMOS of the bank track gates doubled is kept), and the
       memory it leaves, 3 to 8% from code 4 to code 7 in the lane's alpha run, stays open with
       mismatch in SNDR and alpha and the offset bench's held input.
     - pending sndr_alpha_mismatch, bank_memory_slow and offset_bench_input_hold
   * - R50
     - CI ran about twenty ngspice processes on 8 cores, and the lane's CPU figure moves between runs.
     - minor
     - The model and lane benches simulated each shared block deck once (content-keyed, in the run's
       spec folder), so the model bench spent no CPU of its own on clock, alpha and noise runs; that
       sharing was removed again after R59. rx_th's configuration ran at a lower priority beside
       the receiver's, until after R59 its alpha run at tt passed its time-out there. The whole clean-clone
       run of 7d1f06f took 36 minutes, and the lane took 4.34 / 3.67 / 4.89 CPU s a UI
       (tt / slow / fast) with its decks rerun on otherwise idle cores. With the flow bench beside
       the lane, the clean-clone run of f630723 took 47 minutes and the lane 4.54 / 3.84 / 5.23 CPU s
       a UI in CI.
     - the clean-clone runs of 7d1f06f and f630723; pending ci_time for the 30 minutes aimed at
   * - R51
     - The rl bench's operating point converges only through the transient fallback.
     - minor
     - The rl bench gives every node 1 Tohm to ground (.option rshunt), so the holding nodes of Mo
       and Bo have a DC path and the operating point converges at once; the route past the
       comparators is the 18 fF of rx_fe.
     - rl bench, row return_loss at every corner; the termination-width fault
   * - R52
     - ``benches/lane.py`` holds block measurements, threshold search, training and the lane runs in
       one file.
     - minor
     - Open.
     - pending lane_bench_size
   * - R53
     - A finer level on a comparator's trim can move a threshold that the DFE decides on.
     - serious
     - The margin scan moves the DFE's thresholds only while it measures, and every trim line holds
       its calibration code outside the scan.
     - logic bench trim_after_scan (the trim port equals the decode of the calibration codes from the
       end of the scan through CHECK and LOCKED); the lane bench's thresholds-in-operation goal on
       the logic's trims
   * - R54
     - With alpha 0 settled, the share-crossing fault could train to alpha 0 and pass the settle row.
     - serious
     - The fault was rerun on the new logic. With the shares straight the realised alpha is negative
       at every code, the alpha loop runs up instead of down, and at tt training ended in
       check_timeout at alpha 7, tap 1 after four attempts (66,701 words), so the settle row still
       fails.
     - the share-crossing fault in CI at every corner (clean-clone run of 4ee21c6: settle 65,932 to
       69,313 words, all three corners outside the row); the tt rerun on commit e53674c (model bench,
       signoff sim)
   * - R55
     - A link near 1e-3 could lock, lose lock and relock for ever, and a restart cleared the settle
       count.
     - serious
     - More than 16 checker mismatches in 1,024 words drops the lock, at most three restarts before
       lock_lost, and the word and settle counts run from reset or a CONTROL start.
     - logic bench error_rate and relock
   * - R56
     - An interlock row held only above zero cannot see a runt share pulse.
     - serious
     - The clk_timing bench is part of both configurations, with rows for the least interlock margin
       (above 0 ps), each share gate's peak (at least 0.95 of the supply) and its time above 90% of
       the supply (at least 4 share time constants of one bank unit into a main hold, from a replica
       at each corner). The receiver's configuration holds them at clk_wire 1 and 1.5, rx_th's with
       the kit cells extracted.
     - clk_timing bench rows clk_interlock, share_gate_peak and share_gate_time_constants at every
       corner of both configurations; tests/test_clk_timing.py runs the deck's measures on ideal
       phases with known answers
   * - R57
     - The lane's codes come from a model with the plan's thresholds in operation.
     - serious
     - The least-margin goal is judged on the codes as trained, and the README says which model
       trained them.
     - lane bench least_margin_mv and its second training (measured_training_same); pending
       training_on_measured_thresholds

Review after the flow
---------------------

The landed lane was read again after the logic's flow, with the Phase recovery section of the plan.
The findings R58 to R64 are below; a finding still open names its key in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R58
     - A start written to CONTROL while the margin scan runs leaves the scan active, and its done
       pulse about 140 words later loads alpha and tap into the new adaptation.
     - serious
     - The scan aborts whenever the sequencer leaves SCAN, and alpha, tap and the phase offset load
       from it only on a done pulse in SCAN with hold clear.
     - logic bench case restart (a start in every state of the sequencer, SCAN among them, each
       followed by a training that locks with the settle count from the start)
   * - R59
     - The model and lane benches shared block runs through the run's folder, so one bench's
       figures could rest on another's simulation.
     - serious
     - Each bench runs its own decks and nothing writes a cache. CI time was won back by aiming the
       share-crossing fault at a settle row at slow alone, by running three logic cases rather than
       the whole bench under the tap-sign and phase-detector faults, and above all by starting each
       of the lane, model and logic benches' simulations only while the machine has a core to spare
       (benches/cores.py): with every run let go at once, up to 40 tasks were runnable on the 8 cores,
       each simulation took up to twice its own CPU time and an earlier clean-clone run took 99
       minutes. rx_th's configuration runs two at a time beside the receiver's, at the same priority.
       The clean-clone run of dadb3e6 took 49 minutes, about 20,900 CPU s, and that of 3d066ea,
       with the lane's runs started first and the phase interpolator's and dividers' benches, 45.
       That of 074d4a7, with the offset bench reading every position in operation (about 8,000
       CPU s), took 79 minutes (pending ci_time).
     - tests/test_lane.py (two benches of one run each run ngspice and leave nothing beside their
       own folders); tests/test_cores.py; the clean-clone runs of dadb3e6 (49 minutes) and 3d066ea
       (45 minutes)
   * - R60
     - The scan's lift was clamped at +-15 trim steps without the search knowing, so a DFE
       comparator with a large calibration code read a dirty edge.
     - minor
     - The search takes each lifted comparator's headroom from its calibration code and counts a
       lift beyond it as a saturated edge, scored one step beyond the last lift in reach. Each
       comparator's room is formed from its own code and the scan's two comparator indices are
       registered, so that the headroom is a select and a least of four: a compare chain over the
       fourteen comparators missed setup at slow by 4.95 ns.
     - logic bench case large_cal_code (calibration code -12, scan score equal to the case without
       the large offset)
   * - R61
     - The alpha lines could settle from 0.2 to 5.7 ns after clk150, so rx_clk could capture a code
       half changed.
     - minor
     - A zero-cycle data check between every two alpha lines in the flow's constraints holds their
       arrivals within 0.5 ns of one another, so that at most one of rx_clk's captures, a UI apart,
       can take a code half changed. alpha leaves from three flops of one clock, since behind the
       scan's select its lines missed that check by 0.65 ns in the flow's repair.
     - flow bench figure alpha_arrival_spread_ns, held by a project goal (0.234 ns in the
       clean-clone runs of dadb3e6 and 3d066ea)
   * - R62
     - Yosys's check -assert reported twelve loops and Verilator's -Wall fourteen warnings, and the
       word clock served as a data enable in rx_gear.
     - minor
     - The local variable is written on every path, rx_gear takes the divider's state as its enable,
       and the register table and flag width in the datasheet follow the RTL.
     - logic bench figures lint_yosys_problems and lint_verilator_warnings, each held at 0 by a
       project goal
   * - R63
     - A bank keeps 3 to 8% of its shared value into its next sample at slow, so the lane's in-place
       alpha at code 7 is 0.046 off there.
     - serious
     - Open: a bank reset to vcm before tracking, or a longer window, comes with the phase
       interpolator and dividers.
     - pending bank_memory_slow and lane_in_place_alpha_slow
   * - R64
     - On 5 and 7 m of the project's ladder the trained codes lie 10 to 40 mV below the best,
       because the scan's score saturates where every edge passes.
     - minor
     - None needed for the link, since the margins left are 93 mV or more; stated in the datasheet.
       With the CDR the short cables also give the phase detector nothing, because every code is 0
       or 7.
     - logic bench margin misses on the 3 m and 5 m cables

Reading of the analog blocks before the phase interpolator
----------------------------------------------------------

rx_clk, rx_fe, rx_th and rx_comp were read again as they stand at d445fc5, whose circuits are those
of dadb3e6, against the plan, both reviews, the datasheet and the failure notes. The figures come
from that run's clk_timing decks, the kit tables, and single-mechanism decks run at one corner
outside the configuration (ideal phases at the edge times that clk_timing measured, 40 fF standing
for the comparator gates and route); no lane, th, sndr or offset bench was rerun, and nothing was run
at fast or at the crossed corners. Nothing read breaks the lane at the three corners.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - Id
     - Finding
     - Severity
     - Fix
     - Covered by
   * - F1
     - Calibration runs with the main holds in reset, so the sampling network's own mismatch
       offset is never trimmed, and the offset bench draws mismatch on rx_comp alone. With the
       kit's mismatch on rx_th's switches and MIMs the even main hold holds 0.96 mV sigma (worst
       1.43 mV in 12 seeds) at tt and 0.75 mV (1.13 mV) at slow for a zero input at code 7, on top
       of a residual that reaches 6.40 mV of the 10 mV budget across temperature (clean-clone run
       of 074d4a7).
     - minor
     - Open: budget the pedestal in the offset figures, or calibrate through the master and slave
       with the pads at their common mode.
     - pending sampling_offset_mismatch
   * - F2
     - The comparators' reference storage gates and the bank replicas are MOS capacitors to vdd,
       and the trim units sit on the logic's trim lines, which the lane drives as ideal levels.
       Comparator 7 at slow with tb at code 15 moves from 174.95 mV by +0.78 mV for a 20 mV supply
       dip during its pulse and by +1.46 mV for the same dip on its trim lines.
     - minor
     - Open: drive ta and tb from latches on the comparators' own supply, and state the supply
       that each block's references assume.
     - pending supply_trim_coupling
   * - F3
     - The 3 um main-hold reset leaves 44% of the old sample at slow (54% with the wiring raised by
       half) and 7.6% at tt; tracking leaves 0.18% of it at slow, in line with the lane's 0.2 to
       0.6% at code 0. Its junction adds about 1 fF against up to 45 fF of C_P, so the reason for
       keeping it small is weak.
     - minor
     - Open: an 8 to 12 um reset switch with its driver resized and the bank replica retrimmed, or
       a longer pulse, which ends 323 ps before the hold tracks at slow.
     - clk_timing rows reset_gate_peak and reset_gate_time_constants (printed, no goal yet);
       pending main_hold_reset_slow
   * - F4
     - The main hold is reset 137 to 263 ps after cke rises, while a comparator may still
       regenerate, but the offset and resolution benches hold the input through the pulse. With
       the reset, comparator 7's threshold at slow moves from 115.07 to 114.05 mV and its
       resolution 1 mV over threshold from 545.4 to 545.9 ps.
     - note
     - None to the circuit.
     - pending offset_bench_input_hold
   * - F5
     - The bank does not track in the main hold's window as the datasheet says: 264 / 414 / 520 ps
       against 345 / 472 / 562 ps (slow / tt / fast), and it starts from its shared value, not from
       vcm.
     - note
     - The datasheet gives the measured windows.
     - pending bank_memory_slow and model_tracking_windows
   * - F6
     - cke falls 106 ps after tme rises at slow (59 at tt, 43 at fast), so the comparators' reset
       transients land on a main hold that is tracking, with 242 ps left at slow to track them
       away.
     - note
     - None while the memory at code 0 stays under 1%.
     - the lane's in-place alpha run at slow
   * - F7
     - At slow the main hold's track start waits about 156 ps on its pre-driver after the track
       gate's last input arrives (268 to 270 ps against 426 ps after the sample): one four-high
       NAND drives inv32, the share gates' first inputs and about 81 um of bank track gate.
     - note
     - Open: a small node for the NAND and a separate stage for the bank gates and inv32, with
       freeze_skew measured again.
     - clk_timing track_main and freeze_skew at slow
   * - F8
     - Four reasons beside devices no longer held: the 150 mV common-mode drop in rx_comp, the
       24 ps share time in rx_th (27.9 ps measured), the bank switch's w/C against the slave's, and
       the NOR4 in rx_clk said to release the master.
     - note
     - The reasons were restated from the present figures.
     - none needed
   * - F9
     - Calibration at zero input left the two pairs' gain mismatch untrimmed: 11.25 mV in
       operation at fast.
     - serious
     - Calibration on each comparator's own taps through 1u input switches, with the bank replica
       retrimmed.
     - offset bench, every position in operation
   * - F10
     - The far end of each main hold's slave switch lay 20.7 um from a substrate tie, beyond the
       20 um of LU.b; the kit's deck, which flags only an N+ Activ that no tie reaches at all,
       passed it.
     - serious
     - A substrate tie on vss beside each slave switch; the farthest part of an N+ Activ now lies
       17.2 um from a tie.
     - layout/latchup.py in make layout, on every part of each N+ Activ; tests/test_latchup.py
