Slice wiring loaded the output nodes five times over
====================================================

The first drawing of the slice gave every net a metal3 track of its own across the whole
channel, in the order of its first terminal, and placed P1's logic and its core far apart. It
was clean in DRC and matched in LVS, but the extraction put 117 fF of wiring on XP and 107 fF
on XN against the 6 fF that the schematic had estimated, 49 fF on VIN (the input load of a
slice may be 35 fF with the devices) and 95 fF on the gate node of the input pair. The metal2
drops from the row crossed up to a hundred tracks, and the output tracks ran from P1 to the far
latch.

Two changes brought the nodes back near their estimates. The tracks are now packed: a net
takes the lowest track that is free over its own extent, with the output and gate pairs placed
first, next to the row. And the row is ordered so that P1's selector, input pair, drain
switches and resets sit beside the P2 input pairs. In the extraction that followed, XP carries
17.5 fF, XN 20.3 fF, VIN 10.7 fF and the input gate nodes 11.8 and 11.4 fF of wiring.

Geometry also piled up between runs of the first script, because Magic loads an existing
cell of the same name and paints over it. The script now clears its output folder first.
