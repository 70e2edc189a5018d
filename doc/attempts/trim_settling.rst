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

Attempt 5
---------

The trim tail was switched with P1's own tail on EN (XMTRIMSW, commit e7e3d84), so that the array
carries no current in the hold and its nodes start gap A from the same tied state whatever the
previous code. The row did not move at tt and got worse at the extremes. The ``trim`` bench gave
1.03 mV at tt, 1.16 mV at ss_cold and 0.59 mV at ff_hot, and the P1 block bench gave 0.18, 0.83
and 0.05 mV, all on the schematic. The switched tail also pulled the reference ladder down at
every gap A and was taken out again, as described in "Switched trim tail kicked the reference
ladder".

To see where the tt figure comes from, we ran the ``trim`` deck on its own at tt with both
netlists and printed the signed error of each slice in the settling pass, that is the threshold in
the first conversion after the change minus the threshold with that code held:

+----------------------------+-------+-------+-------+-------+-------+-------+-------+-------+
| Slice                      | 1     | 2     | 3     | 4     | 5     | 6     | 7     | 8     |
+============================+=======+=======+=======+=======+=======+=======+=======+=======+
| 0 to 63, always-on tail    | -0.53 | +0.09 | -0.22 | -0.22 | +0.09 | +0.03 | -0.22 | -0.03 |
+----------------------------+-------+-------+-------+-------+-------+-------+-------+-------+
| 63 to 0, always-on tail    | +1.03 | -0.16 | -0.09 | -0.09 | -0.78 | -0.47 | -0.47 | -0.03 |
+----------------------------+-------+-------+-------+-------+-------+-------+-------+-------+
| 0 to 63, switched tail     | +0.28 | +0.09 | -1.03 | +0.78 | +0.59 | +0.84 | -0.22 | +0.78 |
+----------------------------+-------+-------+-------+-------+-------+-------+-------+-------+
| 63 to 0, switched tail     | +0.41 | +0.47 | +0.47 | -0.09 | -1.03 | -1.03 | -0.34 | -1.03 |
+----------------------------+-------+-------+-------+-------+-------+-------+-------+-------+

All figures are in mV. The always-on run prints the same figures as the ``trim`` bench under
``signoff sim`` on commit 3c63ec1, so its worst case is slice 1 going from 63 to 0. The errors take both signs and change by up to 1.8 mV from one slice to the next, and
with the switched tail the worst slice moved while the worst figure stayed at 1.03 mV. The same
deck and always-on netlist run without the kit's HSPICE compatibility mode, which shifts single
thresholds by up to 0.4 mV, gave 0.53 mV with slice 1 at +0.53 mV. At tt the row therefore reads
a scatter of about 1 mV between slices and between runs rather than a settling tail that a change
in the array removes. The bench toggles all eight slices together, so every slice sees its
neighbours' swap charge on the shared even taps and on the interpolating P2, and its held and
alternating passes follow different previous conversions. A pass that steps one slice at a time,
with the same previous conversion in both, would tell the array's own settling apart from that
scatter. The row stays open.
