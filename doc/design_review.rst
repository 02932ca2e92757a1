Design review
=============

The plan was reviewed before design by reviewers who had no part in it. They
worked concrete cases by hand and with short behavioural calculations. A second
review of the plan added two cases (S1 and S2). Each row gives the failing case,
its severity, the fix, and the test or run that covers it now. Where nothing
covers a case yet, the row says so.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The encoder paired coarse n with fine n-1. A ramp showed 7 down steps
       and a 4.375 MHz sine 17 dB in a behavioural model.
     - blocking
     - The encoder clocks on the falling edge, reads the array that P does
       not select and adds its count to the coarse value registered one
       falling edge earlier.
     - The convert bench, whose subrange changes every sample (rows
       function_tt and function), through ``twostep.encoder.pair``. The unit
       tests ``test_pairing_*`` and ``test_reading_the_selected_array_would_fail``.
       The SystemVerilog encoder and its logic bench are not built yet.
   * - 2
     - The coarse register loaded before the coarse strobe, so the lines
       served the previous subrange, and raw latch outputs in the encoder read
       a crossing 8 LSB off.
     - blocking
     - The register loads after the strobe, once the amplifying array has
       taken the lines, and C is the register.
     - The convert bench. The clock bench rows ``clock_edge_separation`` (the
       load follows the line connection) and ``coarse_load_delay`` (within
       1.5 ns of the strobe), at every corner. The overrange row of the ramp.
   * - 3
     - Simulation budget: about 1,940 MOSFETs at 7.2 s of CPU a cycle put CI
       over its time limit.
     - blocking
     - At most 1,500 MOSFETs and 3 s a cycle, trim searches inside one
       ngspice process, a CI table of 200 core-minutes.
     - The ramp bench log gives the MOSFET count and the CPU time a cycle,
       which the README records. The core is over this budget (see the
       README).
   * - 4
     - P toggled inside the window of the array edges, and at ff_hot the
       strobe went to the wrong array.
     - serious
     - P toggles on the falling edge. The array controls are derived, through
       delay chains, from a copy of P registered on the rising edge, so each
       array edge follows its own select.
     - The clock bench row ``clock_edge_separation``: the smallest separation
       between ordered edges of the timing table, at every corner.
   * - 5
     - A transmission-gate input switch keeps 4 to 6 LSB of a 0.26 V step at
       ss_cold with INP = 0.78 V.
     - serious
     - Bootstrapped NMOS input switches (and a bootstrapped bottom-plate
       short).
     - The th_settle bench row ``th_settle`` at every corner, for inputs of
       0.74, 0.78, 1.0 and 1.26 V.
   * - 6
     - The common-mode step at the fine preamplifiers ran from -0.10 to
       +0.40 V. A 20% gain change passes 20% of the raw offset through the
       open-loop auto-zero. A bench at one common mode cannot see it.
     - serious
     - VB comes from a replica follower loop. Each fine preamplifier keeps
       its gain within 5% across its own step. The fine_offset bench runs
       lines and input together at -33, 0 and +33 LSB.
     - The rows ``follower_common_mode`` and ``fine_offset``, and the
       fine_offset bench's gain figures.
   * - 7
     - The fine residual was budgeted at the row's limit, which is judged on
       every draw, so the row would fail with near certainty.
     - serious
     - The design target is 0.15 LSB at 3 sigma. The 0.3 LSB limit stays.
     - The ``fine_offset`` row (5 draws at every corner).
   * - 8
     - The ping-pong arrays see the ramp in 1.04 LSB steps, so an A to B
       threshold difference skips codes or steps down.
     - serious
     - A to B threshold difference under 0.25 LSB at 3 sigma.
     - The rows ``missing_codes`` and ``monotonic``. The project row on the
       A to B difference of both arrays is not built yet and stands in the
       pending list.
   * - 9
     - Drift after trim exceeded the 1 LSB gain and offset rows.
     - serious
     - Front-end gain drift under 0.8%, offset drift under 0.4 LSB, trim
       switches under 0.1% of the string.
     - The rows ``gain_error`` and ``offset_error`` (the trim bench), and
       ``trim_switch_ratio`` and ``front_end_gain``.
   * - 10
     - Trim segments were smaller than one kit resistor, offset code 0 sat
       off centre, and gain steps were not 0.5 LSB.
     - serious
     - Segments built from one unit resistor, graded gain segments, and an
       offset trim that moves VCMR in half-LSB steps of a unit string.
     - The ladder_trim rows ``trim_offset_step_*``, ``trim_gain_step_*``,
       ``trim_offset_range`` and ``trim_gain_range``.
   * - 11
     - The coarse budget added to 0.95 LSB, not 0.7.
     - minor
     - Parts restated to stay under 0.7 LSB.
     - The ``overrange`` row with two mismatch draws at every corner.
   * - S1
     - The encoder reads P on the same falling edge that toggles P. If its
       clock tree is slower than P's flip-flop, it takes the wrong array and
       pairs coarse k-2 with fine k-3.
     - serious
     - The P output is the copy registered on the rising edge, stable for
       half a cycle on both sides of every falling edge.
     - The convert bench reads P at the falling edge from the core's port.
       The RTL encoder and its hold check are not built yet.
   * - S2
     - The direction of the GAIN and OFFSET codes was not defined, so a model
       of the opposite sign could differ from the circuit by 4 LSB.
     - serious
     - +1 on OFFSET raises every threshold by 0.5 LSB, and +1 on GAIN raises
       T63 - T1 by 0.5 LSB.
     - The ladder_trim bench (offset steps of +0.5 LSB from code -8 up), the
       trim procedure's unit tests, and the trim bench, which applies
       nonzero codes. The model comparison at nonzero codes waits for the
       model.
