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
     - The rows ``missing_codes`` and ``monotonic``, and the project row
       ``ab_threshold_difference`` (both extracted arrays at mid-scale, the
       worst A to B difference of the 11 preamplifiers in each of 5 draws at
       every corner).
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

Repairs after the first build
-----------------------------

The first build converted at typical and failed at ss_cold. The repairs below
come from probing its netlists and from runs of its testbenches. The plan's
revision was reviewed again before the repairs, which added R1 to R5.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - The fine-array reset switches (pfet_01v8 3/0.15) measured 156 to
       323 kohm near 0.95 V at ss_cold, so the plates kept the 0.18 V hold
       kick and codes far from mid-scale were off by up to 5 LSB.
     - blocking
     - pfet_01v8_lvt 3/0.35 reset switches, with the straight poly branches
       matched to them again.
     - The row ``autozero_residual`` (held input at -33 and +33 LSB, at most
       1.3 mV, every corner) and the crossed-corner sweep.
   * - F2
     - After the first reset, vlatch recovered at 1.4 mV/ns (5 uA into
       1 pF) and sat near 0.33 V for 300 ns, where the latches did not fire.
     - blocking
     - vlatch is driven by an LVT follower from a diode reference, so it
       sources the reset charge and sinks the latch kicks. The reset
       switches' n-wells sit on vbias, so idle plates no longer drift to VDD.
     - The ``bias_startup`` row (nbias, VB, VCMR, vbias and vlatch) and the
       ``bias_recovery`` and ``fine_bias_recovery_pct`` rows; vbias recovery
       is F13.
   * - F3
     - Most fine latches had not decided 1 ns after their strobe, while the
       array's lines opened 0.15 ns and its coupling reset closed 0.73 ns
       after it. Probing showed the latch's own pair kicking its floating
       inputs down to about 0.45 V at the strobe.
     - serious
     - The strobe rises from the buffered clock, gated by P, 0.84 to 1.22 ns
       ahead of the lines; a 12/0.5 pair with an 8 um tail; vlatch at 0.87
       to 0.92 V from a body-tied follower; LVT PMOS coupling resets. The
       latch offset rose to 10 to 11.5 mV at 3 sigma at tt against 6 mV.
     - The row ``latch_decision_margin_ns`` (at least 0.2 ns for a 0.1 LSB
       input, every corner) and the undecided counts of every core bench;
       ``latch_offset`` stays unmet and in the pending list.
   * - F4
     - The comparators' VCMR switches draw signal-dependent charge from a
       divider tap behind a switch, which moved every threshold by about one
       LSB at tt.
     - serious
     - A VCMR buffer (feedback loop with its own stability figure), fed by a
       switch tree that selects the OFFSET tap and carries no current.
     - The rows ``vcmr_input_shift`` (unmet at ss_cold, 1.97 mV, in the
       pending list) and ``vcmr_load_shift`` of the vcmr_load bench, the
       ``autozero_stability`` row, and ``function_tt``.
   * - F5
     - The bootstrapped input switch and bottom-plate short reached 2.02 V
       across the oxide at ff_hot.
     - serious
     - Boost capacitors sized so that no gate exceeds 1.98 V against its
       channel.
     - The rows ``gate_stress`` of the convert bench and
       ``coarse_gate_stress`` of the coarse_decide bench, every corner.
   * - F6
     - The follower p-wells in deep n-well and the matrix wells load VHP, VHN
       and two ladder taps, but had no junction in the schematic.
     - minor
     - Each well junction with its estimated area. The kit's well diodes stop
       ngspice, so the junction is that of a minimum MOSFET held off inside
       the well (doc/failures.md).
     - Every core bench (the junctions are in source_follower and
       switch_matrix).
   * - F7
     - The fine-array benches passed at ss_cold with lines from 500 ohm,
       VCMR from 50 ohm, nbias ideal and the held input at the line level,
       while the whole converter failed.
     - serious
     - Block benches drive lines through the ladder and matrix, VCMR and
       nbias from their own cells, with the held input far from the lines.
     - The fine_offset, line_settle and fine-array benches.
   * - F8
     - The fine preamplifier gain fell to 6.0 at ff_hot and changed by up to
       15% across its own common-mode step, against 8 and 5% in the plan.
       Later, one ff_hot draw lost the gain at the upper lines (5.1, and
       fine_offset 0.76 LSB), from the shared local reference's mismatch and
       12/2 load sources that missed their ratio at ff_hot.
     - serious
     - 200 fF coupling capacitors; four units in each local reference; 6/1
       load sources at the reference diode's length. fine_offset is met at
       every corner (0.199 LSB worst of fifteen draws); the gain is 5.99 at
       ss_cold in the worst draw and changes by 6.4 to 12.5%.
     - The rows ``fine_offset``, ``fine_gain`` and ``fine_gain_change_pct``
       of the fine_offset bench; the last two are unmet and in the pending
       list.
   * - F9
     - A latch output between 30% and 70% of the supply at the encoder's edge
       was only noted and then sliced into a code.
     - serious
     - Such outputs are counted and the count must be zero.
     - The rows ``convert_undecided``, ``sndr_undecided``,
       ``ramp_undecided``, ``trim_undecided`` and ``overrange_undecided``.
   * - F10
     - Arithmetic inside decks (residual statistics, loop gain, clock gaps,
       trim steps, a typed-in front-end gain) had no tests.
     - minor
     - The arithmetic is in the measurement package with known-answer tests.
     - ``make unit``.
   * - F11
     - On a fresh machine ``make test`` stopped with "No module named
       pytest".
     - serious
     - The Makefile installs what it runs.
     - ``.ci/run`` in a clean clone with an empty HOME.
   * - F12
     - The line transmission gates of the fine arrays (pfet_01v8 2/0.15 with
       nfet_01v8_lvt 1/0.15) measured 340 kohm at 0.9 V at ss_cold, so the
       upper lines reached the plates 16 mV short at the strobe and both
       arrays read f = 9 where 7 is right (overrange 2 LSB at ss_cold).
     - blocking
     - LVT PMOS 4/0.35 with LVT NMOS 2/0.15, at most 6.1 kohm from 0.33 to
       1.17 V at ss_cold.
     - The ``overrange`` row (2 draws at each corner) and ``line_settle``.
   * - F13
     - vbias recovered with about 50 ns from each reset, so it was 11% off
       one cycle after a reset at tt in the fine_array bench.
     - minor
     - Eight pair copies over a quarter of the foot (about 4 kohm).
     - The rows ``bias_recovery`` (0.76% at tt, 1.64% at ss_cold) and
       ``fine_bias_recovery_pct`` (4.3% at ss_cold); both stay unmet at
       ss_cold and in the pending list.


Review of the revised plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - An overrange window on nominal thresholds, before trim, reports one
       LSB for a uniform 1.5 LSB shift however late the coarse comparator
       fires.
     - serious
     - Trim first, find each coarse transition by bisection on the coarse
       output, and convert 0.1 LSB on either side.
     - The overrange bench (row ``overrange``).
   * - R2
     - A level beside a coarse transition converted in one array only hides
       the other array's excursion.
     - serious
     - Every level beside a transition is converted in both arrays.
     - The overrange bench.
   * - R3
     - 1,500 instances at 188 timepoints a cycle cost about 9.5 s a cycle,
       not 7.
     - serious
     - A budget of 140 timepoints a cycle, and searches inside one
       transient.
     - The instance, timepoint and CPU figures that the core benches print,
       recorded in the README.
   * - R4
     - A VCMR that sits 13 mV low at both input ends passes a rule on its
       difference alone.
     - serious
     - VCMR also within 3.3 mV of its unloaded level.
     - The row ``vcmr_load_shift``.
   * - R5
     - Binary-weighted gain segments give steps of 0.45 and 0.56 LSB, and a
       switch tree puts four switches in series with the string.
     - serious
     - Only OFFSET loses its one-hot decoder. GAIN keeps it.
     - The ``trim_gain_step_*`` rows of the ladder_trim bench.

Review of the design after the drawn array
------------------------------------------

The built design was read and its benches were run in copies after the array
was drawn. A scan of every MOSFET's terminals over one bench added D10, and a
second reading of the plan's revision changed five of its rules (V1 to V5).
Figures under "Covered by" come from the whole sign-off run that README names.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - The connect PMOS of each gate-line bootstrap in the fine array had its
       gate on trkh_b and its source on the lifted plate: 2.40 V at -33 LSB
       and 2.82 V at +33 LSB gate to source at ff_hot, every cycle.
     - blocking
     - The connect gate follows a turn node, as in the track-and-hold, and the
       plate discharge lets go about 0.5 ns late so the bottom plate does not
       fall under ground.
     - The rows ``gate_stress`` (every device with a terminal on a lifted
       node) and ``mosfet_stress`` of the stress bench, over +/-33 LSB at every
       corner. The array's connect and turn devices still reach 2.01 V and
       2.11 V at ff_hot, so both rows are unmet and in the pending list.
   * - D2
     - The stress figure stopped at +/-28 LSB on the convert bench and covered
       only the switch gates: 1.943 V at +/-33 LSB on the track-and-hold
       switch at ff_hot, and 1.998 to 2.005 V on the coarse lift PMOS at the
       1.98 V crossed corners.
     - serious
     - A stress bench that reaches +/-33 LSB and reads every device on a
       lifted node. Smaller track-and-hold boost capacitors, a delayed base
       release in the track-and-hold and an NMOS on the phase at the coarse
       bases.
     - ``gate_stress`` on the stress bench. The lifts are not at 1.95 V yet
       (track-and-hold cascode and coarse precharge devices reach 2.07 to
       2.25 V), so the row is unmet and in the pending list.
   * - D3
     - At ff, 1.62 V, 85 C the plates of the array that took lines still at
       the previous subrange rose above VDD, the off level of the reset gates,
       and the schematic arrays read 2 LSB wrong.
     - serious
     - The register loads as the coupling-reset window ends, and neither array
       takes the lines until two delay stages after the load.
     - The rows ``plate_margin`` (every plate at least 0.1 V below VDD on the
       convert bench, every corner) and ``convert_low_supply`` (convert at
       ff_hot with 1.62 V), and ``clock_edge_separation``, which holds the
       lines after the load. ff, 1.62 V, 85 C on the schematic arrays reads
       0 LSB with a plate margin of 0.069 V (single run, outside CI).
   * - D4
     - In the worst ss_cold draw the 6/1 load sources sat 20 mV into triode and
       the gain was 5.4.
     - serious
     - 5/1 load sources with standard-threshold cascodes, after trials of 4/1
       and 3/1 (doc/failures.md).
     - The row ``fine_load_margin`` (at least 0.1 V above the saturation
       voltage, five draws, every corner), ``fine_offset``, ``fine_gain`` and
       ``fine_gain_change_pct``. All four are unmet and in the pending list.
   * - D5
     - Without mismatch the extracted array read +0.099 LSB and the schematic
       -0.015 LSB at the same point.
     - serious
     - The fine_offset bench reads the held input before the array's own trkh
       kick. The remaining offset is spread over small P/N differences of the
       wiring and is not mended.
     - The row ``wiring_offset`` (wiring bench: the array alone on the
       extraction and on the schematic, at most 0.03 LSB a preamplifier),
       unmet at 0.13 to 0.15 LSB and in the pending list.
   * - D6
     - FA and FB were the latches' regenerative nodes, balanced for 5 fF only;
       5 fF on one side moved the offset by 11 to 16 mV.
     - serious
     - Each fine latch drives its ports through two identical minimum
       inverters (the fine_latch cell).
     - The latch_offset bench (one-sided loads of 5 to 100 fF move the trip
       point by less than 0.75 mV, single run at tt) and
       ``latch_decision_margin_ns``, which reads the inverter outputs.
   * - D7
     - ``make convert`` failed on a fresh clone: no build/gds/fine_array.gds.
     - serious
     - Every target that simulates depends on ``make extraction``.
     - ``.ci/run`` in a clean clone with an empty HOME; ``make convert`` in a
       fresh clone with an empty HOME (single run).
   * - D8
     - With every finger an instance the convert bench cost 15.5 s a cycle at
       tt, and CI took 91.5 minutes on 8 cores.
     - serious
     - The benches simulate a merged-finger extraction that the build checks
       against Magic's netlist device by device and coupling by coupling.
     - The unit tests of ``twostep.extraction`` (a dropped 0.045 fF coupling
       and a changed device must fail), the Makefile's extraction step, and
       the cost figures in README.
   * - D9
     - A fault planted on the model bench would rerun a transistor ramp at the
       end of CI.
     - serious
     - The model's DNL and INL rows and their circuit fault go on the bench
       that runs only block simulations and the model.
     - Not built yet; the model, its rows and its fault are in the pending
       list.
   * - D10
     - The clock generator's l=1 delay inverters lifted kpa1 and kpb1 to
       2.39 V and took kpb2 to -0.23 V at ff_hot; 80 MOSFETs passed 2.1 V over
       the fine_array bench.
     - serious
     - Each delayed-P chain is one inverter into about 90 fF of MIM.
     - The row ``mosfet_stress`` (every device of the core, stress bench, every
       corner). The flip-flop stack nodes still reach 2.27 V at ff_hot, so the
       row is unmet and in the pending list.
   * - D11
     - README did not say that the sample is taken after the falling CLK
       edge, nor which input pattern the gain_error and offset_error figures
       hold for.
     - minor
     - One sentence on each in README.
     - README, Operation and Results.
   * - V1
     - A plate margin of 0.2 V fails by design at ff, 1.62 V, 85 C.
     - serious
     - A margin of 0.1 V.
     - ``plate_margin``.
   * - V2
     - A rule on any two terminals includes gate to body, which a lifted NMOS
       switch exceeds by design.
     - serious
     - Gate to source, gate to drain and drain to source only.
     - The stress bench's scan (``gate_stress``, ``mosfet_stress``) and its
       unit tests.
   * - V3
     - A rule on the mean systematic offset sat below the schematic's own.
     - serious
     - Extracted minus schematic within 0.03 LSB a preamplifier.
     - ``wiring_offset``.
   * - V4
     - The cost budget did not close with the inverters and a new edge
       cluster.
     - serious
     - Lines taken inside the register-load cluster, a nine-device latch and
       a leaner clock generator.
     - The cost figures in README, from the whole sign-off run's logs.
   * - V5
     - The merged extraction was barely checked by the sign-off command.
     - serious
     - The merge script compares with Magic's netlist and fails on any
       difference.
     - The unit tests of ``twostep.extraction``.
