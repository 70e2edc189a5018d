Attempts at the resolve time row
================================

The row asks for the SR output to be valid within 4 ns of the sampling edge at ss_cold, after a
full-scale step that lands half a period before the edge and leaves 6 mV of overdrive. The
``resolve`` bench steps the top comparator up from 0.8 V and the bottom one down from 1.2 V.

Attempt 1
---------

Whole converter (schematic) with the first-cut blocks and the reworked phase generator. The step
up resolved in 2.67 ns. The step down resolved only in the conversion after, 6.67 ns from the
edge, so the bottom comparator's first decision after a conversion at 1.2 V was wrong with 6 mV
of overdrive. The step down leaves the bottom P1 after a conversion in which its input was
375 mV above its tap, so the memory of that conversion, together with the systematic offset of
the bottom slice at ss_cold, is more than 6 mV there. Not yet analysed further.

Attempt 2
---------

P1 rebuilt against memory of the previous conversion: its VIN load fell from about 75 fF to 34 fF
a slice, so the 200 ohm source settles the bus in about 70 ps, and its tail conducts through gap
A and stays saturated at every tap, so the source node starts PH1 settled. Both steps now resolve
in the first conversion: 2.68 ns up and 2.66 ns down at ss_cold (schematic, ``resolve`` bench).
The row is met on the schematic. It asks for the extracted slice, and the converter on the drawn
slice fails it, so the row stays on the pending list with the slice (see "Attempts at the
extracted slice in the converter").
