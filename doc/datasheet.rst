chodroop datasheet
==================

chodroop is a 4-bit, 250 MS/s flash ADC for the droop detector of an AI accelerator on SKY130.
It converts a 0.8 to 1.2 V copy of the divided core rail, driven through 200 ohm, into a 15-bit
thermometer code every clock cycle, so one LSB is 25 mV. There is no track-and-hold: each of the
eight main preamplifiers (P1) integrates VIN minus its ladder tap onto its own output nodes
while PH1 is high and holds the result, so P1 is the sampler. Fifteen second preamplifiers
follow (eight direct, seven interpolating 2x between neighbouring P1), each driving a StrongARM
latch with an SR output. Each P1 carries a 6-bit trim array that the foreground calibration logic
sets at power-up.

Block diagram
-------------

::

    VREFP --+ ladder, 16 x 25 mV (res_high_po)
    VREFN --+   odd taps to P1, even taps to the trim arrays
                |
    VIN --200R--+--> P1[1..8] --XP/XN--> P2[1..15] --YP/YN--> latch[1..15] --> THERM[15:1]
                       ^  trim[8][5:0]                                   |
    CLK --> phase generator --> PH1 PH2 RST1_B RST2_B LCLK LOGIC_CLK    | THERM[1,3,..,15]
                       |                                                 v
                       +---------------- calibration logic <-- DIRECT[8:1]
                                           CAL, TRIM, SAT, BUSY, DONE

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Level
     - Function
   * - VIN
     - in
     - 0.8 to 1.2 V through 200 ohm
     - the rail copy; all eight P1 share it
   * - VREFP, VREFN
     - in
     - 1.2 V and 0.8 V, at most 10 ohm
     - ladder ends; the ladder draws 0.25 to 0.31 mA over the corners
   * - BIAS
     - in
     - 8 uA into the P1 tail diodes
     - tail bias of the eight P1, 1 uA each
   * - CLK
     - in
     - 0 to AVDD, 250 MHz, 50 % duty
     - conversion clock; PH1 falls (the sampling edge) after CLK falls
   * - CAL
     - in
     - logic level
     - ties every P1 input to its own tap
   * - TRIM[8][5:0]
     - in
     - logic level
     - trim code of each main comparator; code 32 is the middle, a higher code raises the
       threshold
   * - THERM[15:1]
     - out
     - logic level, SR outputs
     - thermometer code, THERM[k] high when VIN is above threshold k
   * - LOGIC_CLK
     - out
     - logic level
     - rises at the sampling edge; clock of the calibration logic
   * - AVDD, AVSS
     - supply
     - 1.62 to 1.98 V
     - one analog supply for every block

The calibration logic (``rtl/chodroop_cal.sv``) adds ``rst_n`` and ``start`` as inputs, takes
``DIRECT[k] = THERM[2k-1]``, and drives CAL, TRIM, ``SAT[8:1]``, ``BUSY`` and ``DONE``.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Range
   * - AVDD
     - 1.62 to 1.98 V
   * - Temperature
     - -20 to 100 C
   * - Sample rate
     - 250 MS/s (500 MS/s at tt is a stretch figure)
   * - Input range
     - 0.8 to 1.2 V, one LSB 25 mV
   * - Input source
     - 200 ohm

Timing
------

P1 integrates over PH1, so the input is sampled at the centre of its current-weighted window,
not at an edge. The aperture is that centre's distance before the sampling edge (the fall of
PH1): 0.92 to 1.08 ns in the P1 block runs over the three corners, and 0.86 to 0.90 ns in the
sine record of the whole converter, with a window gain of 0.96 at 121 MHz. THERM is valid after
the latch decides, which starts 2.0 ns after the sampling edge; the resolve row gives 2.68 ns
from the sampling edge at ss_cold with the step 6 mV past the end threshold found at that corner. A code is valid from the latch decision
until the next one, about 4 ns later, so the latency is one clock cycle.

Calibration
-----------

Calibration runs once at power-up with the converter clocked. A pulse on ``start`` (captured on
LOGIC_CLK and held until BUSY rises) sets CAL, which ties each P1 input to its own tap. The logic
then visits the eight main comparators in turn on LOGIC_CLK divided by two. Each starts at code
32, steps four codes at a time the way its direct latch asks until the decision toggles, then
one code at a time back until it toggles again, and keeps the code past that toggle. A code
that reaches 0 or 63 first sets its SAT bit. DIRECT passes two synchronizer flip-flops, and a
step waits for a decision made with the present code. When all eight are done, CAL falls and
DONE rises. The interpolated comparators need no trim of their own, because they take the mean
of two trimmed P1.

Power
-----

.. list-table::
   :header-rows: 1

   * - Block
     - Energy a conversion
     - Power at 250 MS/s
   * - Eight P1 with their trim arrays, trim tails and bias
     - 8 x 263 fJ
     - 0.53 mW
   * - Fifteen P2
     - 15 x 69 fJ
     - 0.26 mW
   * - Fifteen latches, toggling every conversion
     - 15 x 130 fJ
     - 0.49 mW
   * - Phase generator with its buffers and clock wiring estimates
     - 3.8 pJ
     - 0.95 mW

Each block is from its block testbench at tt (schematic, ``signoff sim`` on 2026-12-21). The
whole converter draws 2.12 mW at tt on the near-Nyquist sine (schematic, ``sine`` bench of the
sign-off run); the latch line assumes a decision that toggles every conversion, which few
latches do on a sine. Two currents flow in every phase: 1 uA a P1 of tail bias, and about
21 uA a P1 in PH1 and 17 uA in hold through the trim tail.

Figures
-------

Every figure below is from the sign-off run of ``.ci/run`` in a fresh clone on 2026-12-21, on
commit f75697d (``signoff run`` on ``signoff/chodroop.toml`` and ``signoff/chodroop_slice.toml``),
at tt, ss_cold (ss, 1.62 V, -20 C) and ff_hot (ff, 1.98 V, 100 C) unless a single corner is named.
The rows still open are those of ``signoff/pending``: among the figures below, the trim settling
at tt and the slice's decision time. The DNL, resolve and power rows are met on the schematic and
fail on the extracted slice.

.. list-table::
   :header-rows: 1
   :widths: 40 14 22 12 12

   * - Figure
     - Limit
     - tt, ss_cold, ff_hot
     - Source
     - Bench
   * - Function, 121 MHz full-scale sine: conversions more than 1 LSB off
     - 0
     - 0 (tt)
     - schematic
     - sine
   * - Function at every corner: staircase conversions off their ideal code
     - 0
     - 0, 0, 0
     - schematic
     - staircase
   * - Power from AVDD at 250 MS/s, clocks included, ladder excluded
     - at most 2.6 mW
     - 2.12 mW (tt)
     - schematic
     - sine
   * - Offset of each main comparator after trim, five mismatch samples
     - at most 6 mV
     - 3.91, 4.22, 4.22 mV
     - schematic
     - offset
   * - Offset before trim, RMS of the eight, mean of five samples (stretch)
     - under 8 mV
     - 6.03, 6.11, 6.16 mV
     - schematic
     - offset
   * - DNL magnitude after trim on a slow ramp, two samples
     - at most 0.5 LSB
     - 0.20, 0.20, 0.15 LSB
     - schematic
     - ramp
   * - Resolve time after a full-scale step, 6 mV past the end threshold found at the corner
     - at most 4 ns
     - 2.68 ns (ss_cold)
     - schematic
     - resolve
   * - Threshold shift under 50 mV, 100 MHz ripple on AVDD
     - at most 6 mV
     - 5.23, 5.23, 4.61 mV
     - schematic
     - ripple
   * - 500 MS/s staircase errors (stretch)
     - 0
     - 0 (tt)
     - schematic
     - staircase
   * - Model SNDR after trim, 121 MHz, worst of eight draws
     - at least 24 dB
     - 25.82, 25.76, 25.31 dB
     - model
     - model
   * - Calibration length, largest of eight draws
     - at most 1024 cycles
     - 298, 298, 286 cycles
     - model
     - model
   * - Model thresholds against the transistors' on a slow ramp
     - at most 0.2 LSB
     - 0.12, 0.11, 0.15 LSB
     - model against schematic
     - agreement
   * - Model SNDR on the sine bench's 64 conversions against the transistors' (26.02 dB)
     - at most 0.5 dB
     - 0.10 dB (tt)
     - model against schematic
     - model
   * - Self-checking calibration bench: failed checks
     - 0
     - 0
     - logic simulation around the model
     - calbench
   * - Outputs unknown after reset, Icarus
     - 0
     - 0
     - logic simulation
     - calbench
   * - Calibration logic on sky130hd: routing violations
     - 0
     - 0
     - routed logic
     - flow
   * - Worst setup and hold slack, slow and fast Liberty, 5% derate
     - at least 0 ns
     - 0.057 and 0.225 ns
     - routed logic
     - flow
   * - Held P2 difference after gap A over its value at the end of PH2
     - at least 0.9
     - 0.9997 (ff_hot)
     - schematic
     - hold
   * - Largest distance of a wrong decision from its threshold, no mismatch
     - at most 5 mV
     - 2.10, 0.27, 1.98 mV
     - schematic
     - sine
   * - Trim steps of the wrong sign
     - 0
     - 0, 0, 0
     - schematic
     - trim
   * - Trim step at codes 31 to 33
     - 1.5 to 3 mV
     - 1.53 to 2.03 mV
     - schematic
     - trim
   * - Trim range from code 32 to either end
     - at least 46 mV
     - 63.1, 58.0, 66.7 mV
     - schematic
     - trim
   * - First conversion after a full code change against the held code (open)
     - at most 0.5 mV
     - 1.03, 0.34, 0.34 mV
     - schematic
     - trim
   * - Interpolated threshold against its neighbours' mean
     - at most 1 mV
     - 0.64, 0.94, 0.76 mV
     - schematic
     - ripple
   * - P1 gain at taps 1 and 15
     - at least 4
     - 4.05 to 4.70
     - schematic
     - pre1_block
   * - VIN load of one P1 for a 10 mV step
     - at most 35 fF
     - 33.1 to 33.9 fF
     - schematic
     - pre1_block
   * - P1 source node movement in the first 200 ps of PH1
     - at most 10 mV
     - 0.85, 7.74, 4.49 mV
     - schematic
     - pre1_block
   * - Slice decision time after a full-scale step, 6 mV overdrive (open)
     - at most 3.65 ns
     - wrong decision at every corner (2.19 to 2.29 ns on the schematic slice, in an earlier run)
     - extracted slice
     - slice_decision
   * - Slice DRC (KLayout deck and Magic's full rules) and LVS
     - clean, match
     - clean, 204 devices and 26 ports
     - layout
     - slice sign-off

The model draws each comparator's offset from a sigma written over the kit's threshold mismatch
coefficients, the device areas in the netlist and the stage gains of the block runs (see
``benches/model.py``): 5.63, 5.56 and 5.73 mV at tt, ss_cold and ff_hot before trim, for a direct
comparator. The offset bench on transistors gives an RMS of 6.03, 6.11 and 6.16 mV over the eight
main comparators before trim (mean of five samples), so the equation sits about 7% low. The model's
input-referred noise is 0.46, 0.42 and 0.55 mV RMS, its aperture 0.96, 1.08 and 0.92 ns and its
window 1.6 ns, each from the same run.

Source says where a figure comes from: the schematic (leaf cells as transistors with junction
areas, the hand-written levels with their estimated wire loads), the extracted slice layout, or
the behavioural model with parameters from the schematic's block runs at the same corner.

The first three plots are drawn by ``scripts/chodroop_plots.py`` from the run folders of that
sign-off run (``python3 scripts/chodroop_plots.py --folder build/signoff/chodroop``), the layout by
``layout/slice_png.py``.

.. image:: dnl.png
.. image:: offsets.png
.. image:: model_sndr.png
.. image:: slice_layout.png

What does not apply and what was not run
----------------------------------------

chodroop has no feedback amplifier and no self-biased block, so it has no stability or start-up
row. The tails are biased from the BIAS pin.

Not run, or not met:

- The converter with the extracted slice. The drawn slice is DRC and LVS clean, but its wiring
  is several times the schematic's estimates, so every converter figure above comes from the
  schematic slice. The DNL row (and its plot) and the model's agreement are therefore on the
  schematic slice, not the extracted one. With the extracted slice in all eight positions the
  converter decides wrong (at ss_cold its outputs do not follow the input at either end of the
  range), so the DNL and resolve rows fail on it as well as the power row, and the slice's own
  decision bench decides wrong at every corner.
- The trim settling row is open at tt (1.03 mV against 0.5 mV) after four recorded attempts.
- The input-referred noise is an estimate from a .noise run of P1 alone, held in PH1 with
  noiseless loads, over the window's noise bandwidth. The second preamplifiers and latches are
  left out of it. Transient runs in ngspice are noiseless.
- The crossed corners are run outside the sign-off; three of their cases are open.
