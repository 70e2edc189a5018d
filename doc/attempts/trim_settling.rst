Attempts at the trim settling row
=================================

The project's row asks that a trim code act fully in the next conversion: the threshold read in
the first conversion after a change from code 0 to 63, or back, must lie within 0.5 mV of the
threshold with that code held, at every corner. The ``trim`` bench alternates codes 0 and 63 in
all eight slices every conversion and searches both thresholds in two interleaved channels,
against the thresholds found with each code held through a whole search. The search resolution
is 0.06 mV.

Attempt 1
---------

Whole converter (schematic) with the first gate-swapped array, whose bit lines were driven by
minimum inverters. The bench gave 6.09 mV at tt. The gate lines of the upper bits took most of
a nanosecond to swap at ss_cold, and the low-current cascode source of the array recovered with
a time constant of about 0.6 ns (see "Trim code change is not settled in the next conversion").

Attempt 2
---------

Bit drivers scaled with their switch copies, and a 1 uA bleed in each cascode source. The bench
gave 1.97 mV at tt and 2.03 mV at ss_cold. What was left came in about equal parts from the
swap charge on TREF_HI and TREF_LO recovering through the ladder, the cascode sources, and the
DP/DN difference before PH1.

Attempt 3
---------

Ladder units halved in length, so the middle tap's source impedance fell from 630 to 370 ohm
(ladder testbench, tt) and the swap charge recovers about twice as fast. The bench gave 0.59 mV
at tt and 1.28 mV at ss_cold.

Attempt 4
---------

The two cascode sources of the array are tied together from the end of PH1 to gap A, so both
carry half of the fixed trim current while the code changes and split to their code levels the
same way every cycle. The trim bench was also changed so that its held-code searches see the same
input swings as the alternating one, and the trim tail went from 20 to 22 uA for step margin. The
P1 block bench gives 0.03 mV at tt, 0.17 mV at ss_cold and below 0.01 mV at ff_hot, but the whole
converter gives 1.03 mV at tt, 0.34 mV at ss_cold and 0.34 mV at ff_hot. Thresholds of the same
code in the converter also spread by about 0.3 mV from slice to slice with no mismatch, so part
of the converter's figure is the coupling between neighbouring slices through the interpolating
preamplifiers, whose inputs sit at other levels from one conversion to the next. Not yet
separated further. The row stays open.
