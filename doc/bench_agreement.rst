Old and new testbench decks
===========================

Several converter testbenches were cut down to fewer conversions. Each old deck (as it was before
the cut) and its new deck were run on the same schematic, at tt, with no mismatch, through
``signoff sim signoff/chodroop.toml BENCH --corner tt``, on 2026-12-21. The schematic was the
one with the second-pass P1 and the shortened ladder units for the ripple and ramp decks, and the
final P1 for the offset decks.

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
together by 1.9 mV points at the codes of slices 1 to 4, not at the ramp. The ramp decks do not
print the codes they keep, but the offset decks below do, and they show exactly this.

Offset
------

The old deck trimmed by a coarse-fine code sweep of 16 conversions and bisected with two
conversions a step (66 conversions). The new one trims by a binary search of six bits (50
conversions).

=====  ================  ==========  ==========  ===============  ===============
Slice  Before trim (mV)  Old code    New code    Old after (mV)   New after (mV)
=====  ================  ==========  ==========  ===============  ===============
1      1.88 both         32          32          2.03             2.03
2      0.13 both         32          33          0.16             2.03
3      -0.88 both        32          33          -1.09            0.47
4      -1.88 both        32          33          -2.34            -0.16
5      -2.88 both        32          33          -2.66            -1.09
6      -3.13 both        32          32          -2.97            -2.97
7      -3.13 both        32          32          -2.97            -2.97
8      -3.13 both        32          32          -2.66            -2.66
=====  ================  ==========  ==========  ===============  ===============

The thresholds before trim, which both decks find by the same bisection, are identical. Four
slices keep a code one step apart. In CAL the comparator sees its input through the shunt gate,
and the threshold it trims against lies a fraction of a millivolt from the one it shows on VIN
(``pre1_block`` prints this as ``cal_error_mv``, 0.7 mV at tt), and a decision that close to the
tap depends on the code before it. The sweep comes to those codes from above and the binary
search from below, so they can stop one step apart. Both leave every comparator within one step,
and the worst trimmed offset is 2.97 mV either way. A test with one extra conversion in CAL
before the first bit was tried and kept the same codes, so it is not the input the comparator
held before CAL.

Staircase and trim
------------------

The staircase deck now holds each of its 32 levels for one conversion instead of two (36
conversions instead of 69). It counts code errors and finds no thresholds, and the old deck was
not run on this schematic, so there is nothing to set side by side here. The new deck gives no
code error at tt, ss_cold and ff_hot. The trim deck was rebuilt around the new settling row and
has no old counterpart on this array.
