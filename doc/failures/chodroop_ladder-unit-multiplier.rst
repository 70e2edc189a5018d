Ladder units in parallel with a multiplier
==========================================

The ladder was first drawn with one res_high_po_5p73 per segment and mult=2, to get two units in
parallel. Inside the cell the netlisted m=2 had no effect: the segment stayed at 398 ohm and the
ladder drew half the planned current. The same line works at the top level of a deck, and the
generic res_high_po symbol honours it inside a cell, so the loss comes from the extra level of
subcircuit in the fixed-width model.

Each segment is now three separate res_high_po_5p73 instances, which also gives each unit its own
mismatch draw as it would have in silicon.
