Attempts at the extracted slice in the converter
================================================

Every bench of the core and top is to simulate the extracted slice in all eight positions, and
the DNL row is to run on it. The rows met on the schematic slice must then still hold: power at
most 2.6 mW at tt, no code error in the function rows, resolve within 4 ns at ss_cold, offset
after trim, supply ripple, and the project's rows. Until a drawing meets them, the converter
benches keep the schematic slice with its wire estimates.

We compare drawings by the extracted wiring on the nets that switch every conversion: the phase
lines, P1's local clocks, the tails and outputs of P1 and both P2s, and every latch node (50 nets
a slice). The static trim, bias and selector nets are left out. Figures come from
``signoff extract signoff/chodroop_slice.toml chodroop_slice`` and, for the converter, from
``signoff sim`` of the named bench with a configuration that lists the slice with its layout and
merged extraction, all on 2026-12-21.

Attempt 1
---------

The present drawing: one row of devices, 694 um long, under one channel of 24 metal3 tracks, a
metal2 stub from every terminal. It carries 791 fF over the switching nets (P1's local drivers
widened), up to 48 fF on PH1_B. In the converter, with P1's local drivers widened:

=============================  ===============  ===============  =======
Figure                         Extracted slice  Schematic slice  Limit
=============================  ===============  ===============  =======
power at tt                    4.85 mW          2.12 mW          2.6 mW
sine memory at tt              27.8 mV          2.10 mV          5 mV
staircase wrong codes at tt    14 of 33         0                0
resolve at ss_cold             8.34 ns          2.68 ns          4 ns
=============================  ===============  ===============  =======

See "Slice wiring too heavy for the converter".

Attempt 2
---------

Two changes to the same drawing, measured on the extraction alone. Supplies on the lowest tracks
took the switching total from 826 to 855 fF. A latch drawn alone, in a 48 um row under its own
eleven tracks, still carried 11 fF on LCLK and 13 fF on its output.

Attempt 3
---------

Short rows stacked in tiers, each under its own channel, so that a switching net stays in one
tier or joins the next by a metal4 line. Three code-driver tiers, the trim array, P1's logic,
P1's core, both P2s and both latches each had a tier of their own. Supplies dropped from the
source stripes to the tap strips instead of taking a stub to the channel.

- Eight tiers of one row each, 133 by 188 um, P1's drivers at minimum size: 4.14 mW at tt in the
  ``sine`` bench, 49 code errors and wrong decisions up to 228 mV from their thresholds, because the
  minimum phase inverter still lags PH1 with 31 fF on PH1_B.
- Seven tiers of two rows, NMOS of each gate under its PMOS, the bottom row's stubs in one
  channel and the top row's in a second, a net in both rows joined by a metal4 jumper, 133 by
  278 um: 828 fF over the switching nets with P1's drivers widened, against 791 fF for attempt 1
  with the same drivers. XP and XN carry 29 fF each (16 fF in attempt 1), 7.7 fF of it between
  them. The slice's own bench decides wrong after the step down at tt. With this slice in the
  converter, the ``sine`` bench at tt gave 4.76 mW, 30 code errors and wrong decisions up to
  94 mV from their thresholds (SNDR 21.3 dB), worse than attempt 1, which gave no code error on
  the same record.

Both tier drawings were clean in Magic's DRC and matched in LVS; neither is kept, because
neither carries less wiring than attempt 1.

Attempt 4
---------

Tiles of two device rows facing one short channel, stacked in one column: the bottom row faces
up and the top row down, supply stripes drop to their own row's tap rail, and every other
terminal takes a metal2 stub into the channel. The bottom row's nets take the lower tracks and
the top row's the upper ones, so no two stubs meet; a net of both rows has a track in each part
joined by a metal4 jumper. Nets of two tiles and the ports rise on metal4 columns. Matched pairs
take shielded track groups (AVSS, A, AVSS, B, AVSS), and each pair's devices are placed
mirrored. Both drawings below were clean in Magic's DRC but for 32 via2 spacings at the supply
spine, and matched the schematic in LVS. Neither is kept.

- Eight tiles (code drivers in two, the trim array in two, P1's core, P1's logic, both P2,
  both latches side by side), 76 by 194 um: 663 fF over 48 switching nets, the trim drains
  160 fF together (282 fF in attempt 1) and ST 132 fF.
- Eleven tiles, each P2 and each latch in a tile of its own about 22 um wide, and P1's mirrors
  in a tile apart from its core, 76 by 248 um: 725 fF over the same nets. The latch nodes carry
  10 to 17 fF (SET_B 17.3 fF, of which 4.4 fF to RESET_B on the neighbouring track), the P2
  outputs 28 to 31 fF and XP and XN 27 and 30 fF.

A narrower tile did not shorten the wiring of its nets. Two thirds of a latch node's wiring is
coupling to the neighbouring tracks and stubs of the same tile, because every net with a
terminal in each row takes two tracks, and 0.3 um between 0.4 um metal3 tracks couples about
0.1 fF/um.

What the drawings show
----------------------

In every drawing built from stubs and channel tracks, a switching net carries 10 to 45 fF,
however the rows are cut. A stub crosses most of its channel, and a net's tracks reach over
every device between its terminals, so the channel grows with the row and the stubs grow with
the channel. Shorter rows need more tiers and metal4 lines between them, which gave the same
totals.

The power row also bounds what any drawing may add. The schematic converter takes 2.12 mW, so
the drawn wiring of eight slices has 0.48 mW. Attempt 1 added 2.73 mW for about 800 fF a slice,
about 3.4 uW for each femtofarad a slice, so the budget is about 140 fF over the 50 switching
nets, under 3 fF a net. That is an estimate from one pair of runs. A compact drawing with local
metal1 wiring (devices of a gate side by side, outputs joined over the devices, the phase lines
crossing the slice once) would carry perhaps 2 to 4 fF a net, so it would land at or over the
budget. The extracted slice can meet the power row only if the schematic gives back power as
well, and the phase generator's 0.95 mW is the largest share to work on. Until then the converter
benches stay on the schematic slice, and the rows that the extracted slice misses stay on the
pending list.

With P1's local drivers at their shipped minimum size, the present drawing in all eight positions
of the converter decides wrong at every corner. At ss_cold its outputs do not follow the input
at either end of the range and the resolve steps give no valid decision, so the DNL and resolve
rows fail on the extracted slice as well as the power row.
