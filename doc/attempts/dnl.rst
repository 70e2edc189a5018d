Attempts at the DNL row
=======================

The row asks for |DNL| of at most 0.5 LSB over the fifteen thresholds on a slow ramp after trim,
on the whole converter with the extracted slice, at two fixed-seed mismatch samples at each
corner. The slice is not drawn yet, so every attempt so far is on the schematic.

Attempt 1
---------

The ``ramp`` bench trims with the same code sweep as the offset bench and then ramps the joined
input by 1.25 mV a conversion. The sweep left four to eight comparators at a code end (see
"Trim code acted two to three conversions late"), their thresholds fell outside the ramp, and
the threshold extraction refused the record, so no DNL figure was produced.
