Slice wiring too heavy for the converter
========================================

The drawn slice puts every device in one row, 694 um long, under one channel of metal3 tracks,
with a metal2 drop from every terminal. It is clean in both DRC decks and matches in LVS, but its
wiring is several times what the schematic was designed with. Over the nets that switch every
conversion (the phases, P1's local clocks, the P1 and P2 outputs, the latches) the extraction
holds about 830 fF a slice, up to 48 fF a net, where the schematic estimated a few femtofarads.

With the extracted slice in all eight positions of the converter (`signoff sim` of the
staircase, sine and resolve benches on 2026-12-21, the slice's layout and merged extraction
in the configuration, P1's local drivers widened as in "Slice local clocks too weak for the drawn
wiring"), the sine still gave no code error, but:

| Figure | Extracted slice | Schematic slice | Limit |
|---|---|---|---|
| power at tt | 4.85 mW | 2.12 mW | 2.6 mW |
| sine memory at tt | 27.8 mV | 2.10 mV | 5 mV |
| staircase wrong codes at tt | 14 of 33 | 0 | 0 |
| resolve at ss_cold | 8.34 ns | 2.68 ns | 4 ns |

The extra power is the switched wiring (about 6.6 pF over eight slices). The staircase errors
follow the direction of the step, as a memory of the previous conversion would. The slower reset
and tie of the heavier P1 and P2 nodes and the lower first-stage gain were not told apart by a
run. Because those rows are met on the schematic, the
converter benches keep the schematic slice with its estimates until a drawing meets them.

Two cheaper changes were tried on the drawing and measured with the extraction alone. Putting
the supplies on the lowest tracks cut the signal nets' coupling to AVDD and AVSS by half but
lengthened every signal drop, and the switching total rose from 826 to 855 fF. A latch drawn
alone in the same way, in a 48 um row under its own eleven tracks (Magic's own extraction), still
carries 11 fF on LCLK and 13 fF on its output, so giving each block a channel of its own would
not be enough either.

Drawings in tiers of short rows did no better (see "Attempts at the extracted slice in the
converter"), and the power row leaves under 3 fF a switching net, so the schematic has to give
back power as well. The fix is a compact drawing of the switching part of the slice (P1's core
and local logic, the two P2s and the latches) in a few short rows with local metal1 and metal2
wiring, leaving the channel for the static trim and bias nets, together with a lower-power phase
generator. Magic also wrote each finger as its own transistor,
which made the converter 2.5 times slower to simulate; `scripts/merge_parallel.py` now merges
parallel fingers into one instance with m, after which the staircase ran in 4.4 minutes against
3 on the schematic.
