Attempts at the trim rows
=========================

The project's rows ask for no step of the wrong sign, a step of 1.5 to 3 mV at codes 31 to 33,
and at least 46 mV of range to each code end, at every corner. The ``trim`` bench searches the
eight direct thresholds at codes 32, 33, 31, 0 and 63.

Attempt 1
---------

Whole converter (schematic) with the first-cut P1. The bench reads the first conversion after
each code change, but the present array acts two to three conversions late (see "Trim code acted
two to three conversions late"), so the figures mix two codes: steps of 0.1 to 5.1 mV, two steps
of the wrong sign at ss_cold, and a range of 29.8 mV. The P1 block bench, which waits for the
code to settle, gives 1.75 to 2.14 mV steps of the right sign and 58 to 78 mV of range for the
same array.
