Crossed corners
===============

The locked corners of the specification are tt, ss_cold (slow, 1.62 V, -20 C, passives high) and
ff_hot (fast, 1.98 V, 100 C, passives low). The specification's ranges also allow crossings of
those, and every block's own testbench was run once at five of them. They are not in CI: the
configuration is ``crossed/chodroop_crossed.toml``, outside ``signoff/``, and the runs are made
by ``make -j5 crossed``, which keeps one folder a run under ``build/crossed/``.

=============  =======  ======  ======  ============
Corner         Process  Supply  Temp    Passives
=============  =======  ======  ======  ============
ss_hot_hv      ss       1.98 V  100 C   typical
ff_cold_lv     ff       1.62 V  -20 C   typical
ff_hot_lv      ff       1.62 V  100 C   typical
ff_rc_high     ff       1.8 V   27 C    high
ss_rc_low      ss       1.8 V   27 C    low
=============  =======  ======  ======  ============

All figures below are from the schematic, run with ``make -j5 crossed`` on 2026-12-21 on the
cells of the commit that last changed this file.

Main preamplifier (``pre1_block``)
----------------------------------

=============  =========  ==========  =============  =======  =========  ==========  ======
Corner         A1 tap 1   A1 tap 15   Output CM (V)  VIN fF   Step (mV)  Settle mV   Power
=============  =========  ==========  =============  =======  =========  ==========  ======
ss_hot_hv      **3.99**   4.12        1.35 to 1.39   33.6     1.87       0.01        76 uW
ff_cold_lv     4.92       4.82        0.95 to 1.00   33.9     1.82       0.09        57 uW
ff_hot_lv      **3.74**   **3.57**    0.96 to 0.99   33.0     1.81       0.11        62 uW
ff_rc_high     4.65       4.69        1.15 to 1.20   33.6     1.90       0.05        67 uW
ss_rc_low      4.55       4.61        1.15 to 1.21   33.6     1.77       0.04        64 uW
=============  =========  ==========  =============  =======  =========  ==========  ======

P1 misses its gain of at least 4 at ff_hot_lv by 7 to 11%, and at ss_hot_hv by 0.2% at tap 1.
At ff_hot_lv fast devices at 100 C drain the outputs furthest in PH1 while the 1.62 V supply
leaves the least headroom, so the output common mode ends near 1.0 V and the pair's drains leave
saturation late in the window. The 22 uA trim tail, raised for step margin at ss_cold, takes
about 4% of the gain at every corner. The converter
still works there (the gain only scales how far P2's offset refers back), but the case is on the
pending list until P1 is mended.

Second preamplifiers (``pre2_block``, driven by real P1 on the ladder)
-----------------------------------------------------------------------

=============  ====  =====  =====  =================  ===============  ==============
Corner         A1    A2     A2i    P2 output CM (V)   Interp. err. mV  Hold ratio
=============  ====  =====  =====  =================  ===============  ==============
ss_hot_hv      3.88  7.65   5.37   1.45 to 1.47       0.09             0.9998
ff_cold_lv     4.70  7.45   3.85   1.19 to 1.23       **1.07**         0.9999
ff_hot_lv      3.49  5.21   3.87   1.29 to 1.30       0.44             0.9995
ff_rc_high     4.53  8.61   5.16   1.25 to 1.28       0.26             0.9999
ss_rc_low      4.31  8.48   4.91   1.28 to 1.31       0.37             0.9998
=============  ====  =====  =====  =================  ===============  ==============

This bench measures A1 its own way (two P1 on one input source), so its A1 differs a little
from ``pre1_block``'s. The interpolation error at ff_cold_lv is 1.07 mV against the project's
1 mV, in this block bench with two P1 a source. At the locked corners the converter's own
``ripple`` bench gives 0.64 to 0.94 mV.

Latch (``latch_block``)
-----------------------

The latch decides 6 and 20 mV of either sign at held-input common modes of 1.0, 1.25 and 1.5 V.
It is right at every corner but ff_hot_lv, where three of the six decisions at 1.5 V come out
wrong. At 1.62 V the latch's inputs sit 0.12 V below the supply there. The second preamplifier
does not hold its outputs that high at that crossing (1.29 to 1.30 V in ``pre2_block``), so the
converter never meets this case, but the latch has no margin left above its operating range at
low supply. It is on the pending list. Elsewhere the 20 mV decision settles in 0.24 to 0.34 ns
and a 6 mV decision reaches Q in 0.28 to 0.38 ns.

Phase generator (``phase_block``)
---------------------------------

=============  ========  ========  ======  ======  ============  ==========  =========
Corner         Gap A ns  Gap B ns  PH1 ns  PH2 ns  Margin (ps)   Edge (ps)   Power
=============  ========  ========  ======  ======  ============  ==========  =========
ss_hot_hv      0.556     0.568     1.397   1.479   34            88          1201 uW
ff_cold_lv     0.406     0.401     1.556   1.638   36            82          752 uW
ff_hot_lv      0.470     0.479     1.484   1.567   36            92          801 uW
ff_rc_high     0.383     0.382     1.584   1.651   29            80          1033 uW
ss_rc_low      0.500     0.503     1.449   1.549   42            81          883 uW
=============  ========  ========  ======  ======  ============  ==========  =========

Every gap stays inside 0.35 to 0.6 ns and no phase overlaps a reset. The slowest edges reach
82 to 92 ps at four crossings, against the plan's 80 ps, as they reach 108 ps at ss_cold.

Ladder (``ladder_block``)
-------------------------

The middle tap sees 314 to 416 ohm, and a 20 fC kick settles to 0.1 mV in 1.7 to 2.7 ns, with
the trim arrays' 280 fF on every even tap. Without mismatch the taps sit within 1e-10 mV of
their ideal levels.

What failed
-----------

* P1's gain at ff_hot_lv, 3.57 to 3.74 against at least 4, and 3.99 at tap 1 at ss_hot_hv.
* The interpolation error in the P2 block bench at ff_cold_lv, 1.07 mV against 1 mV.
* The latch at a 1.5 V input common mode at ff_hot_lv, outside what P2 delivers there.

Nothing else stopped working or missed its limit at a crossing.
