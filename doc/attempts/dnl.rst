Attempts at the DNL row
=======================

The row asks for |DNL| of at most 0.5 LSB over the fifteen thresholds on a slow ramp after trim,
on the whole converter with the extracted slice, at two fixed-seed mismatch samples at each
corner. The converter benches simulate the schematic slice, so every attempt below is on the
schematic.

Attempt 1
---------

The ``ramp`` bench trims with the same code sweep as the offset bench and then ramps the joined
input by 1.25 mV a conversion. The sweep left four to eight comparators at a code end (see
"Trim code acted two to three conversions late"), their thresholds fell outside the ramp, and
the threshold extraction refused the record, so no DNL figure was produced.

Attempt 2
---------

With the gate-swapped trim array and a binary trim search, the ramp trims every comparator and
then steps 1.25 mV a conversion within 8.1 mV of each nominal threshold. On the schematic the
worst DNL over two samples is 0.20 LSB at ss_cold and 0.15 LSB at ff_hot, and 0.05 LSB at tt with
no mismatch. The row is met on the schematic. It asks for the extracted slice, and the converter
on the drawn slice fails it, so the row stays on the pending list with the slice (see "Attempts
at the extracted slice in the converter").
