Design review
=============

The plan of chodroop was reviewed before any circuit work by reviewers who had only the
specification and the plan. Each finding below came with a failing case, worked by hand from the
kit's model parameters. The plan was changed as the fix column says, and each finding is held by
the test or run named beside it. A second reading of the plan later added the cases S1 to S3.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - P1 resets P2's gates to AVDD in gap A while P2 holds. With its tail off, P2's pair conducts
       from the held outputs into its floating source and joins them in 10 to 60 ps at ff_hot.
     - high
     - Series NMOS switches between each preamplifier's pair and its outputs, on its own
       evaluate phase. The latch evaluates from the fall of PH2.
     - ``hold`` bench, row ``hold_integrity`` at ff_hot: the held P2 difference after gap A must
       keep 90% of its value at the end of PH2 while the next sample swings full scale.
   * - R2
     - After PH1 falls, a rising VIN charges P1's floating source node and pulls XP further down,
       moving the threshold about 11 mV on rising slopes at 121 MHz.
     - medium
     - The same drain isolation switches in P1. The model carries the residual hold leak.
     - ``pre1_block`` prints ``hold_leak_mv`` with VIN ramping 0.2 V during hold. The model
       parameter waits for the model, which is on the pending list.
   * - R3
     - Tying P1's input to its tap on a shared VIN bus connects the live 200 ohm source to the tap,
       about 100 mV across P1's inputs, so the trim saturates.
     - high
     - Break-before-make selector in ``chodroop_pre1``: a series gate from VIN opened in CAL, a
       shunt gate from the tap, and a matched always-on gate in the tap path.
     - ``offset`` bench: the code sweep runs in CAL with every VIN live at mid-scale through its
       own 200 ohm source and prints ``saturated_codes``.
   * - R4
     - Calibration does not see the conversion's operating point. Eight P1 gates kick back through
       one 200 ohm source, 1 to 3.5 mV of threshold shift that CAL cannot see.
     - medium
     - CAL ties all eight inputs for the whole sweep. Bus kickback is held by design and sits in
       the offset budget.
     - The sweep in ``benches/ngs/code_sweep.ngs`` sets CAL for all eight slices at once. The
       ``ramp`` and ``staircase`` benches run on the top with one joined VIN, so the untrimmed
       kickback shows in ``dnl`` and ``function_corners``. The ``offset`` bench runs on the core
       with split inputs, where each source carries only its own P1's kickback.
   * - R5
     - A 5-bit trim with code 16 at zero reaches only +22.5 mV, and a step that follows Id/gm
       reaches 4.8 mV at ff_hot, so a trimmed offset can stay at 6.8 mV.
     - medium
     - 6 bits, code 32 at zero, step 1.5 to 3 mV at every tap and corner, range at least
       +-46 mV, SAT outputs.
     - ``trim`` bench at every corner, rows ``trim_step_min``, ``trim_step_max``, ``trim_range``
       and ``trim_polarity``. SAT waits for the calibration logic.
   * - R6
     - With a shared P2i tail and a P1 common mode that follows its tap, an interpolated threshold
       moves about 10 mV.
     - medium
     - One tail for each P2i half pair, and a P1 tail current source from VREFN.
     - ``ripple`` bench, row ``interpolation_error``: interpolated thresholds of the core, driven
       by two real P1 on adjacent taps, against their neighbours' mean, at every corner.
   * - R7
     - Two synchronizer flip-flops with a code changing inside PH1 make a step take 8 to 12
       conversions, over 1024 cycles in the worst case.
     - medium
     - LOGIC_CLK rises at the sampling edge, the logic runs at LOGIC_CLK/2, a coarse then fine
       walk.
     - Not built yet: the calibration logic, its bench and the model bench are on the pending
       list.
   * - R8
     - P1 samples at the centre of its window, about 0.8 ns before PH1 falls. Judged at the falling
       edge, a 121 MHz full-scale sine is 4.9 LSB off at its zero crossings.
     - high
     - The aperture is measured and the sine bench takes its ideal codes at the aperture.
     - ``sine`` bench: the post script finds the current-weighted centre of P1[4]'s window in the
       same run and samples the input there. ``pre1_block`` prints ``aperture_ns``.
   * - R9
     - The run-time table left out fault reruns and a 2-core machine.
     - medium
     - Faults aim at short rows, bisections stop near 0.2 mV, cost per cycle is measured.
     - The README's run-time table, from measured CPU time per cycle.
   * - R10
     - The SNDR allowance ignored the window's 0.55 dB loss, leaving 4.2 mV RMS.
     - low to medium
     - Budget restated, sndr_db is the worst of eight fixed-seed draws.
     - Not built yet: the model bench is on the pending list.
   * - S1
     - A four-conversion calibration step can act on a decision of the previous code: with both
       synchronizer flip-flops on the divided clock the counter sees a stale result, and with
       them on LOGIC_CLK a slow TRIM path may not settle before the next PH1.
     - medium
     - The step must wait for a decision of the present code (eight conversions a step,
       8 x 15 x 8 = 960 cycles), and the logic bench must add the slow TRIM delay.
     - Not built yet: the rule is written into the pending row of the calibration logic.
   * - S2
     - The trim array's sign was not defined against the counter's direction. A wrong sign walks
       every comparator to a code end and still passes every row.
     - medium
     - A higher TRIM code raises the threshold, and DIRECT = 1 counts up.
     - ``trim`` bench, row ``trim_polarity``, at every corner on transistors. The model will take
       the signed step when it is built.
   * - S3
     - A one-cycle start pulse can fall between two samples of the divided clock, so calibration
       never runs.
     - medium
     - Start is captured on LOGIC_CLK and held until BUSY rises, tested in both divider phases.
     - Not built yet: the rule is written into the pending row of the calibration logic.
