Trim code change is not settled in the next conversion
======================================================

The gate-swapped array moves only gate lines, but the first conversion after
a change from code 0 to 63 or back still differed from a run that had the new
code from the start. In the P1 block testbench the code changes 1 ns after a
sampling edge, and the figure is the input-referred difference in the next
conversion. The first cut gave 1.32 mV at tt, 4.64 mV at ss_cold and 0.74 mV
at ff_hot, against 0.5 mV.

Probes at ss_cold (code 63 to 0) showed that the lines of bit 5 were only half
swapped 1 ns after the change. Each bit had a pair of minimum inverters, and
those of bit 5 drive 16 switch gates on TB5 and 16 on TT5, about 65 fF. At
1.62 V and -20 C each edge took close to 1 ns, so the two inverters in series
ate most of the hold. This is also why doubling the switches made it worse
(21 mV at ss_cold). The inverters of bits 3 to 5 are now 2, 4 and 8 copies,
matching their switch copies, and the error at ss_cold dropped from 4.6 mV to
about 1.5 mV.

What is left at ss_cold has three parts of similar size, all still moving when
PH1 starts 1.4 ns after the change:

* The swap takes charge from TREF_HI and returns it to TREF_LO (each swapped
  line moves by 50 mV). Through the 1 kohm tap stand-ins the lines recover
  with a time constant of about 0.45 ns and are still 1.4 mV and 0.7 mV off
  at the start of PH1. Larger switches make this worse.
* The cascode source on the side that carries little current (DPT at code 0)
  has about 50 fF and settles with a time constant of about 0.6 ns. It was
  11 mV off at PH1 with no bleed, 8 mV with 1 uA and 6.6 mV with 2 uA. The
  cell then had 1 uA in each cascode (MBLP, MBLN).
* Because of that, DP and DN differ by about 7 mV before PH1 (their pull-ups
  carry the cascode current), and the difference is shared onto XP/XN when
  the drain switches close.

A larger reset (3 um) removed the 1 mV that the previous, far-off conversion
leaves on XP-XN but did not change the result, so output memory is not the
cause.

With the ladder made faster (about 370 ohm at a tap, and the other trim array's
139 fF on each reference line in the testbench) the swap charge recovers in
about 0.1 ns, and the same cell gave 0.12 mV at tt and 0.49 mV at ss_cold. The
cascode sources were then the rest. They are now tied together from the end of
PH1 until gap A starts, as described in "Tied cascode sources in the trim
array", and the first conversion after a full code change is within 0.01 mV
at tt and 0.15 mV at ss_cold (schematic, P1 block testbench).
