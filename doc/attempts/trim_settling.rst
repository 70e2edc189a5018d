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
