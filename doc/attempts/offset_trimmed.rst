Attempts at the trimmed offset row
==================================

The row asks for every main comparator's threshold to lie within 6 mV of its tap after a short
code sweep, at five fixed-seed mismatch samples at each corner. The ``offset`` bench runs on
the core with one 200 ohm source a slice.

Attempt 1
---------

Whole converter (schematic) with the first-cut P1. The code sweep walked most comparators to
code 63 (four to eight of eight were at a code end in every sample), because a code change took
two to three conversions to act while the sweep reads the first conversion after each change
(see "Trim code acted two to three conversions late"). The thresholds after trim then sat at
the edge of the 10 mV search window in most samples. Before trim the RMS offset over the eight
comparators was 2.9 to 9.1 mV at tt, 6.7 to 17.6 mV at ss_cold and 4.6 to 15.0 mV at ff_hot.
The bench now reports a threshold at the edge of its window as not found.

Attempt 2
---------

P1 with the gate-swapped trim array, which acts in the next conversion, and a binary trim search
of one conversion a bit. The worst trimmed offset over five samples was 3.9 mV at tt, 4.2 mV at
ss_cold and 4.2 mV at ff_hot (schematic, ``offset`` bench), and no code ended at 0 or 63. The row
is met. Before trim the RMS offset over the eight comparators averaged 5.9 mV at tt and ss_cold
and 6.0 mV at ff_hot.
