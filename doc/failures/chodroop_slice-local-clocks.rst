Slice local clocks too weak for the drawn wiring
================================================

With the slice drawn and extracted, its own decision bench gave wrong decisions, and the
whole converter at tt gave a wrong code in each of 33 staircase conversions. The schematic
slice passes both. Probing the extracted P1 showed PH1_B, made inside P1 by a minimum
inverter (0.42/0.84 um), still at 1.06 V half a nanosecond into PH1 and falling for most of it,
and the enable gate of the tail (EN) rising up to a nanosecond late. The tail then conducted for
only part of PH1, and the drain switches opened late after the sampling edge.

The first placement put P1's phase and selector logic at the far end of the row, past the trim
array, so PH1_B, EN and the selector controls each carried 90 to 130 fF of wiring. That logic
now sits beside P1's core, which brings those nets to 15 to 48 fF, still several times what the
minimum gates were sized for. Widening P1's phase inverter three times and its delayed-phase
inverter, enable gate and tie inverter twice made PH1_B fall within 0.6 ns of PH1 in the
extracted slice, but the widened gates also moved the schematic converter's interpolation error
at ff_hot over its limit (see "Attempts at the slice decision time"), so the gates are back at
their minimum sizes. The drawing has to bring these nets down to a few femtofarads instead.
