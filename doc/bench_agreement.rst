Old and new testbench decks
===========================

Several converter testbenches were cut down to fewer conversions. Each old deck (as it was before
the cut) and its new deck were run on the same schematic, at tt, with no mismatch, through
``signoff sim signoff/chodroop.toml BENCH --corner tt``, on 2026-12-21. The schematic was the
one with the second-pass P1 and the shortened ladder units for the ripple and ramp decks.

Ripple
------

The old deck bisected every threshold in five interleaved channels, without and with ripple,
over +-30 mV (260 conversions). The new one finds the quiet thresholds in two channels and then
searches +-10 mV around them with ripple (165 conversions).

=========================  ========  ========
Figure                     Old deck  New deck
=========================  ========  ========
Quiet thresholds, all 15   equal     equal
Interpolation error (mV)   0.82      0.82
Largest ripple shift (mV)  5.16      5.08
=========================  ========  ========

All fifteen quiet thresholds came out identical. The largest shift differs by 0.08 mV, inside
the new deck's 0.16 mV search step.

Ramp
----

The old deck trimmed by a coarse-fine code sweep and then ramped from 0.805 V in steps of
1.25 mV (346 conversions). The new one trims by a binary search and steps 1.25 mV only within
+-8.1 mV of every nominal threshold (223 conversions). Both give a worst DNL of 0.05 LSB.

===========  ============  ============  ==========
Threshold    Old (mV)      New (mV)      New - old
===========  ============  ============  ==========
1 to 8       826.9 ...     828.8 ...     +1.9
9 to 13      1023.1 ...    1023.8 ...    +0.7
14           1149.4        1148.8        -0.6
15           1174.4        1175.0        +0.6
===========  ============  ============  ==========

These do not agree within the ramp's 1.25 mV grid. Both decks read every threshold on a grid of
1.25 mV, but they trim by different searches, and a trim code one step apart moves a main
threshold and its two interpolated neighbours by about 1.7 mV. The lower eight thresholds moving
together by 1.9 mV points at the codes of slices 1 to 4, not at the ramp. The decks do not print
the codes they keep, so this was not confirmed.
