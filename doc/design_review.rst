Design review
=============

The plan was reviewed twice before design work, by readers who had no part in it and worked
concrete cases through it by hand. Each finding below is kept with its failing case, its severity,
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
     - PENDING
   * - R2
     - Tracking settling was miscounted, so 2 to 10% of the previous shared value stayed in the
       next sample.
     - serious
     - Every hold is reset to vcm before it tracks, bank tracking is gated by alpha, and the
       budget counts master, slave, source and pad.
     - PENDING
   * - R3
     - The timing inside one UI did not fit at slow.
     - serious
     - Every edge is one gate delay from the last, and the main hold is split into even and odd
       holds behind one full-rate master switch.
     - PENDING
   * - R4
     - Bottom-plate sampling left the main hold floating through the share.
     - serious
     - Dropped. One series master switch per side sets every sampling instant.
     - PENDING
   * - R5
     - An operating point taken at the first bit charged the coupling capacitors one amplitude
       off, and about half the bits failed.
     - serious
     - The transmitter sits at differential zero for the operating point and starts PRBS7 at
       time zero, and the coupling is at least 10 nF.
     - PENDING
   * - R6
     - Offset calibration never finished, because comparator noise against a 4 mV step made an
       even split a matter of luck.
     - serious
     - The trim stops at the first reversal of the majority and keeps the code nearer an even
       split.
     - PENDING
   * - R7
     - A channel beyond reach ended with no time-out flag.
     - serious
     - A loop held at an end stop while still pushing outward counts as not settled, and the
       PRBS check has its own time-out.
     - PENDING
   * - R8
     - 180 lane bits could not give 127 compared bits after 54 UI of flight and the latency.
     - serious
     - About 250 bits a run (400 after the second review, case S2).
     - PENDING
   * - R9
     - The model's sampling phase left out the clock path, so the lane sampled 0.2 to 0.4 UI
       late.
     - serious
     - The delay from ckp at the input of rx_clk to the opening of the master switch is measured
       at each corner and added to the model's phase.
     - PENDING
   * - R10
     - Alpha from the 150 MHz domain could change in mid-share.
     - minor
     - rx_clk retimes alpha at the end of a share.
     - PENDING
   * - R11
     - During calibration a shorted shared node kept its power-up charge.
     - minor
     - cal holds the main holds in reset to vcm.
     - PENDING
   * - R12
     - The plan contradicted itself on whether a comparator evaluates during a share.
     - minor
     - The share ends before the comparator pulse.
     - PENDING
   * - R13
     - Kickback from comparators that resolve together shifts the outer thresholds by up to
       about 15 mV, which a single-comparator bench never sees.
     - minor
     - Thresholds are measured in place on each bank and the model takes them.
     - PENDING
   * - R14
     - The ideal 128-point SNDR of 3 bits dips to 16.7 dB at 0.75 full scale.
     - minor
     - Hold gain at 591 MHz of at least 0.97, and the SNDR from 0.75 to 0.9 full scale recorded
       beside the row.
     - PENDING
   * - R15
     - Trim codes found on the model fit the lane only if the model holds the lane's own
       comparators.
     - minor
     - In-place thresholds, trim step and trim sign are model parameters.
     - PENDING
   * - R16
     - The LSB was to be set by the model, but rx_ladder has no control port.
     - minor
     - The model picks it once and it is fixed in rx_ladder.
     - PENDING
   * - R17
     - The data level of the sign-sign error was unstated, and at 2 LSB one channel gave no
       alpha gradient over codes 3 and 4.
     - minor
     - The model checks that the alpha gradient changes sign once over the codes.
     - PENDING
   * - R18
     - The CPU budget left out the offset, sndr and th benches, the logic bench and the faults.
     - minor
     - The budget names them.
     - PENDING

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
     - PENDING
     - PENDING
   * - S2
     - 127 compared bits test each PRBS7 pattern on only one of the two interleaved paths.
     - serious
     - PENDING
     - PENDING
   * - S3
     - Sign-off loads a different data level at each corner, but a part does not know its
       corner.
     - serious
     - PENDING
     - PENDING
