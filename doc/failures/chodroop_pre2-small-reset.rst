P2 reset devices too small for gap B
====================================

The reset devices of both P2 set most of the load on RST2_B, so we shrank them to give back
power in the phase generator. On their own they cannot shrink far. At the end of gap B the
difference left on YP/YN decays with a time constant of about 50 ps at ss_cold with 2.5 um
devices, and the whole gap is only about seven of those. The pre2_block testbench at ss_cold
(0.4 ns gap, schematic) gave the memory after a full-scale conversion, referred to the P2
input, as 0.37 mV with 3 um, 1.02 mV with 2.5 um, 2.86 mV with 2 um and 9.9 mV with 1.5 um.

A PMOS between YP and YN on RST2_B clears the difference faster than a reset device of the same
width, because it pulls both outputs toward each other. The resets then only have to bring the
common mode back. That works down to a point. With 1 um resets and a 1 um equalizer the memory
was 1.73 mV, and with 0.6 um resets and a 1.2 um equalizer 10 mV with the gain at 2.7, because
the common mode no longer came back within the gap and the equalizer's drive falls with it.

=============================  ===========  ===========  ===========  ===========  ===========
Resets and equalizer (um)      3, none      2.5, none    1.5, 1.0     1.25, 1.25   1, 1.5
=============================  ===========  ===========  ===========  ===========  ===========
memory_mv, 0.4 ns gap          0.37         1.02         0.53         0.53         0.63
memory_mv, 0.35 ns gap         0.99                                   1.35
rst2_load_ff                   5.67         4.74         3.80         3.53         3.23
=============================  ===========  ===========  ===========  ===========  ===========

All figures are from the schematic at ss_cold in the pre2_block testbench, with the gap edited
in a copy of the deck for the 0.35 ns row.

We first took 1.25 um resets with a 1.25 um equalizer. The staircase testbench at 500 MS/s then
gave one wrong code, the first step up from the bottom of the range (conversion 3), and with
the old phase generator in its place a copy of the same run missed a step near mid-scale
instead. In a re-run that saved the P2 outputs, the latch saw 7.6 mV on that first step against
7.9 mV with the 3 um resets, so the decision is marginal at 500 MS/s in both designs, but the
smaller resets tipped it twice and the 3 um resets never did. With 1.5 um resets and a 1 um
equalizer the staircase gave no wrong code at 250 or 500 MS/s, and RST2_B carries 4.33 fF a
cell at tt against 6.34 fF with the 3 um resets.

Note that pre2_block ends RST2_B exactly as PH2 rises, while the phase generator ends it 20 to
40 ps earlier. At ff_hot the larger resets then cancel the start of P2's integration, which
flatters them: with 3 um the direct gain was 5.97 against 5.34 with 1.25 um and the equalizer.
With RST2_B ending 30 ps earlier, both gave 5.26 to 5.27 and an interpolation error of 1.49 to
1.53 mV.

The 1.5 um resets were not the end of it. In the whole converter the ``ripple`` testbench at
ss_cold gave an interpolation error of 1.11 mV against the project's 1 mV, a row met at
0.94 mV with the 3 um resets. The block bench had not shown it (0.73 mV at ss_cold), because it
ends RST2_B later than the phase generator does. With 2 um resets and the same 1 um equalizer
the ``ripple`` testbench gave 0.82 mV at ss_cold, and with the old 3 um resets also 0.82 mV,
so we took 2 um. RST2_B then carries 5.37 fF a cell at tt. All figures are from the schematic,
``signoff sim`` on 2026-12-21.

In the end the change was taken back with the phase generator it came with: the sign-off run
found the untrimmed offset sigma about 1 mV higher with it, and the trim step at ss_cold under
its limit, see "Attempts at the power row". Both P2 have their 3 um resets and no equalizer.
