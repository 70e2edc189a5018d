Design review
=============

The plan of chodroop was reviewed before any circuit work by reviewers who had only the
specification and the plan. Each finding below came with a failing case, worked from the
kit's model parameters. The plan was changed as the fix column says, and each finding is held by
the test or run named beside it. A second reading of the plan later added the cases S1 to S3.
The first whole converter on transistors was reviewed once it worked at the typical corner, with
probes, a power split and the sine record against an ideal quantizer, which added D1 to D6.
The drawn slice, the model and the logic were reviewed once they had landed, with the slice's
extraction, an energy split by device currents and a first run in a fresh clone, which added
E1 to E8.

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
     - ``pre1_block`` prints ``hold_leak_mv`` with VIN ramping 0.2 V during hold, and the
       ``model`` bench carries it into the model as the share of the VIN change over the hold.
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
     - CAL ties all eight inputs for the whole search. Bus kickback is held by design and sits in
       the offset budget.
     - The trim search in ``benches/ngs/trim_search.ngs`` sets CAL for all eight slices at once. The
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
     - ``calbench``, row ``logic_bench``: every comparator walking to an end, counted against
       1024 cycles; the ``model`` bench, row ``calibration_cycles``, the largest count of eight
       draws at every corner; the ``flow`` bench times the divider and flip-flops at 250 MHz.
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
     - ``model`` bench, row ``sndr_model``: the worst of eight fixed-seed draws at every corner,
       with the window's gain carried by a boxcar window of PH1's width around the aperture.
   * - S1
     - A four-conversion calibration step can act on a decision of the previous code: with both
       synchronizer flip-flops on the divided clock the counter sees a stale result, and with
       them on LOGIC_CLK a slow TRIM path may not settle before the next PH1.
     - medium
     - The step must wait for a decision of the present code (eight conversions a step,
       8 x 15 x 8 = 960 cycles), and the logic bench must add the slow TRIM delay.
     - ``calbench``, row ``logic_bench``: with the TRIM lines to the model slowed by 2.6 ns,
       every step is checked against the decision that the present code gives.
   * - S2
     - The trim array's sign was not defined against the counter's direction. A wrong sign walks
       every comparator to a code end and still passes every row.
     - medium
     - A higher TRIM code raises the threshold, and DIRECT = 1 counts up.
     - ``trim`` bench, row ``trim_polarity``, at every corner on transistors. The ``model``
       bench takes the signed step from the P1 block run, so a wrong sign walks the model's
       comparators to their ends; the planted fault ``trim_cascodes_swapped`` shows it.
   * - S3
     - A one-cycle start pulse can fall between two samples of the divided clock, so calibration
       never runs.
     - medium
     - Start is captured on LOGIC_CLK and held until BUSY rises, tested in both divider phases.
     - ``calbench``, row ``logic_bench``: a one-cycle start pulse in each phase of the divider.
   * - D1
     - Memory of the previous conversion in P1's input network. At ss_cold the resolve step down
       left XP-XN at +3.1 mV against -13.3 mV when steady (6.67 ns), because the VIN net carried
       0.70 pF behind 200 ohm, the tap-side gate was 2.5 kohm and the tail went into triode at
       tap 1. At tt the near-Nyquist sine gave 23.87 dB against 26.1 dB for an ideal quantizer.
     - high
     - P1 with a smaller lvt pair and selector (VIN load about 35 fF a slice) and a tail of lvt
       units that stays saturated, switched on its drain side and conducting through gap A, so
       the source node starts PH1 settled.
     - ``resolve`` bench, row ``resolve_time`` at ss_cold. ``sine`` bench at every corner, row
       ``sine_memory``: no wrong decision further than 5 mV from its threshold against an ideal
       quantizer at the fitted aperture and gain. Rows ``p1_vin_load`` and
       ``p1_source_start`` on ``pre1_block``, which also prints ``memory_error_mv``.
   * - D2
     - The trim array switched each bit's pair at its sources, so a code acted two to three
       conversions late and every code sweep read stale decisions.
     - high
     - Every unit pair's sources stay on the always-on trim tail, and each bit swaps its pair's
       gates between TREF_HI and TREF_LO.
     - ``trim`` bench at every corner, row ``trim_settling``: codes 0 and 63 alternate every
       conversion and each threshold is compared with the one found with the code held. The
       ``offset`` and ``ramp`` benches trim by a binary search of one decision a bit.
   * - D3
     - Power was 2.56 to 2.60 mW against 2.6 mW, with the extracted wiring still to come. The
       phase generator drew 53%, mostly charging oversized reset and clock loads.
     - medium
     - Lighter reset, isolation and tail devices in P2, a latch with half the clock load, the
       dummy P2 held off, and a phase generator resized for the lighter loads. 10% margin
       (2.35 mW) on the schematic before the slice is drawn.
     - ``sine`` bench, row ``power`` at tt. The power of each block is in the README, from its
       block bench.
   * - D4
     - Block benches drove lighter loads and stiffer references than the converter. The tails
       hung on VREFN, which the bench held through 10 ohm.
     - medium
     - Wire estimates on the tap, trim-reference, bias and LOGIC_CLK lines of the core. A BIAS
       input of its own, fed with 1 uA a P1 into diodes inside each P1 from a current source
       with 10 Mohm of output resistance. The P2 block bench is driven by real P1 on the ladder.
     - ``pre2_block`` (real P1, ladder, latches), ``pre1_block`` (bus capacitance on VIN, real P2
       loads), the ``ripple`` and ``offset`` benches on the core.
   * - D5
     - The sign-off run took 62 minutes on 8 cores, about 390 CPU minutes.
     - medium
     - Fewer conversions: one conversion a staircase level, a binary trim search, a ramp that is
       slow only around each threshold and fails on a transition in a fast step, ripple passes
       held within 10 mV of the quiet thresholds with two quiet channels instead of five.
     - The README's run-time table, and the agreement of old and new decks at tt recorded in
       ``doc/bench_agreement.rst``.
   * - D6
     - P1's gain at ss_cold was about 2 at both ends of the ladder, so P2's offset referred back
       at half.
     - medium
     - The new P1 with the saturated tail and lvt drain switches.
     - ``pre1_block`` prints ``gain_tap1`` and ``gain_tap15`` at every corner, held by the
       project rows ``p1_gain_tap1`` and ``p1_gain_tap15``.
   * - E1
     - The one-row slice drawing carries 791 fF on its 50 switching nets where the schematic
       estimated about 50 fF. In the converter, with P1's local drivers widened (not shipped), it
       takes 4.85 mW at tt, gives 14 wrong staircase codes and resolves in 8.34 ns at ss_cold.
     - high
     - A compact slice with its switching nets in diffusion and local metal1, the phase lines
       crossing once. Two tile drawings of short channels (663 and 725 fF) did not get there.
     - Open. ``slice_in_converter`` and the slice's ``decision_time`` stay on the pending list
       with their attempt records; ``make balance`` prints the switched wiring by group.
   * - E2
     - The drawn slice has about 12 mV of systematic offset: the equalizer switches' gates
       couple 2.57 fF to one trim drain and 0.23 fF to the other, and the matched pairs are not
       mirrored or shielded.
     - high
     - Mirrored equalizer gates, palindromic pairs with shields and guard rings, and a check on
       the extraction that fails when a matched pair's coupling to a switching net differs by
       more than 0.2 fF or its total by more than 2%.
     - ``scripts/pair_balance.py`` with its tests, run by ``make balance``. The present drawing
       fails it (``slice_pair_balance`` on the pending list); it joins ``make layout`` with the
       compact drawing.
   * - E3
     - Power has no room for drawn wiring. P1's trim tail runs all the time (0.33 mW over the
       eight), LOGIC_CLK runs after calibration, and RST2_B drives oversized P2 reset devices.
     - high
     - Three ways were tried and not kept, each because it moved a row that was met: the trim
       tail switched with P1's tail, and a phase generator with LOGIC_CLK gated by LOGIC_EN and
       rebuilt gap timers, with smaller P2 resets ("Attempts at the power row").
     - ``sine`` bench, row ``power`` at tt, on the schematic; the README's power by block. The
       give-back is on the pending list as ``power_for_drawn_wiring``.
   * - E4
     - The resolve bench placed its steps against the ideal taps, so the overdrive was off by
       several millivolts.
     - medium
     - The bench bisects the top and bottom thresholds at its corner first and lands each step
       6 mV beyond them.
     - ``resolve`` bench, row ``resolve_time`` at ss_cold, which prints the thresholds it found.
   * - E5
     - ``trim_settling`` is 1.03 mV at tt against 0.5 mV: the trim array's cascode sources keep
       a code-dependent difference through hold.
     - medium
     - A tie of low resistance or an array that starts every gap A from the same state; the
       bench is to step one slice at a time. The switched trim tail left the figure at 1.03 mV
       at tt and was taken back (attempt 5 in "Attempts at the trim settling row").
     - ``trim`` bench, row ``trim_settling``, still on the pending list.
   * - E6
     - The trim search reads the first conversion after a code change, which the calibration
       logic drops, and no run puts the logic on the transistors.
     - medium
     - The search is to read the conversion that the logic reads, and one recorded run of the
       logic through d_cosim on the whole converter.
     - Not built yet.
   * - E7
     - ``make sim`` stopped on a missing Python package after six minutes; mutations of the
       sine and ramp post-processing passed the tests; the finger merge kept a flipped finger's
       drain area on the drain.
     - medium
     - ``make sim`` checks and installs its packages first; known-answer sine and ramp run
       folders; a flipped finger's areas go to the right side.
     - A fresh clone with an empty HOME; ``tests/test_codes.py`` and ``tests/test_merge.py``.
   * - E8
     - The documents marked rows met that the specification states on the extracted slice and
       gave several figures for one quantity.
     - medium
     - Every figure names its source and run, one figure a quantity.
     - The README's results table; the datasheet is brought in line with the converter on the
       extracted slice.
