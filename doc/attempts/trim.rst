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

Attempt 2
---------

P1 with the gate-swapped array, which acts in the next conversion. The steps searched to 0.25 mV
then gave 1.38 mV at ss_cold for the smallest, against 1.5 mV, while the P1 block bench gave
1.43 to 1.55 mV. The searches were refined to 0.06 mV, and the smallest step in the converter
still came out at 1.22 mV at ss_cold, with steps of the same code spreading by about 0.3 mV from
slice to slice with no mismatch. The step at the carry from code 31 to 32 sits close to the
limit at ss_cold, and the converter adds about 0.3 mV of spread from the neighbouring slices.

Attempt 3
---------

Trim tail raised from 20 to 22 uA, which takes the smallest step in the P1 block bench from 1.55
to 1.69 mV at ss_cold and costs 4 to 5% of P1's gain (4.05 at ff_hot, against at least 4).
