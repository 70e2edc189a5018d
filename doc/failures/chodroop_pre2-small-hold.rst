Smaller P2 hold capacitor and reset devices
===========================================

To cut the load on RST2_B and the P2 energy, we shrank the hold capacitor, the
reset devices and the tail current together. Shrinking too far failed in two
ways, both seen on the ``pre2_block`` bench with real P1 cells.

With 2 um MIM capacitors, 1.5 um reset devices and 10 um tails, the energy fell
to 48 fJ per cell at tt, but the gain at ss_cold dropped to 2.5 and a full-scale
conversion left 5.9 mV (input-referred) on the outputs after gap B at ss_cold.
The drain nodes between the pair and the isolation switches hold a fixed
amount of charge, and as the hold capacitor shrinks that charge takes a larger
share of the signal. The interpolation error also rose to 1.3 mV at tt,
because a smaller tail current drives the half pairs closer to their limits
with 60 to 100 mV across them.

The first cut uses 2.6 um capacitors (about 15 fF), 3 um reset devices, 0.6 um
isolation switches and 4.4 um tails, with one tail switch a cell.

=========================  ===========  ===========  ===========
Figure (tt)                6 um design  2 um / 1.5   first cut
=========================  ===========  ===========  ===========
energy_fj                  101          48           68
rst2_load_ff               12.6         3.3          6.3
ph2_load_ff                2.05         1.13         1.40
a2i at ss_cold             5.5          3.1          4.1
memory_mv at ss_cold       0.12         5.9          0.79
interp_error_mv            0.35         1.26         0.73
=========================  ===========  ===========  ===========

The 6 um column is the old design with the tail switches already merged.
