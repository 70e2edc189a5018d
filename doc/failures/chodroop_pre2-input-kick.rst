P2 moves the held P1 outputs as PH2 starts
==========================================

The first P2 block bench drove the P2 inputs through 1 kohm, which hid an
interaction that the converter has. When P2 is driven from real P1 cells, the
held XP/XN rise by 0.17 V at tt (0.24 V after a full-scale conversion) within
about 150 ps of the rise of PH2, and XP-XN keeps moving through PH2.

During the hold the pair source, its drains and the tail switch node float and
settle together near 0.5 V. When PH2 rises, the isolation switches lift the
drains and the source follows the gates, so the channel and gate-source charge
of the 3.5/0.5 pair is pushed back onto the floating P1 outputs. The P2 input
common mode during PH2 is therefore well above the level at the end of PH1,
and with the old P1 (1.3 to 1.5 V at the end of PH1) it reaches 1.6 to 1.8 V.
At ff_hot the outputs then fall to about 1.0 V, the pair leaves saturation
late in PH2, and the direct P2 gain read against the P1 difference in gap B
drops to about 2 (2.4 with the old 6 um design).

The bench now uses two pairs of real P1 cells (taps 1 and 3, taps 13 and 15)
on the real ladder, with VIN through 200 ohm, and reads the P2 input in gap B,
where P1 hands it over. This is not fixed yet. Keeping the pair source near its
working level during the hold, or a lower P1 common mode, are the two options
to try next.

Figures (bench ``pre2_block``, schematic, old P1 with VBIAS at 0.8 V through
100 ohm):

=========  ===========  ==========  =========  ============
Corner     XP/XN in     Outputs at  Direct A2  P2i A2
           gap B (V)    PH2 end (V)
=========  ===========  ==========  =========  ============
tt         1.38         1.14        4.9        5.6
ss_cold    1.27         1.22        3.8        4.1
ff_hot     1.50         1.04        2.0        4.3
=========  ===========  ==========  =========  ============
