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
cells of the commit that added this file.

Main preamplifier (``pre1_block``)
----------------------------------

=============  =========  ==========  =============  =======  =========  ==========  ======
Corner         A1 tap 1   A1 tap 15   Output CM (V)  VIN fF   Step (mV)  Settle mV   Power
=============  =========  ==========  =============  =======  =========  ==========  ======
ss_hot_hv      4.11       4.28        1.38 to 1.43   33.7     1.71       0.01        72 uW
ff_cold_lv     5.18       5.15        0.98 to 1.03   34.1     1.66       0.04        54 uW
ff_hot_lv      **3.89**   **3.81**    0.99 to 1.02   33.1     1.68       0.09        59 uW
ff_rc_high     4.83       4.92        1.19 to 1.24   33.8     1.74       0.02        64 uW
ss_rc_low      4.70       4.87        1.19 to 1.24   33.7     1.62       0.03        61 uW
=============  =========  ==========  =============  =======  =========  ==========  ======

P1 misses its gain of at least 4 at ff_hot_lv by 3 to 5%. Fast devices at 100 C drain the
outputs furthest in PH1 while the 1.62 V supply leaves the least headroom, so the output common
mode ends near 1.0 V and the pair's drains leave saturation late in the window. The converter
still works there (the gain only scales how far P2's offset refers back), but the case is on the
pending list until P1 is mended.

Second preamplifiers (``pre2_block``, driven by real P1 on the ladder)
-----------------------------------------------------------------------

=============  ====  =====  =====  =================  ===============  ==============
Corner         A1    A2     A2i    P2 output CM (V)   Interp. err. mV  Hold ratio
=============  ====  =====  =====  =================  ===============  ==============
ss_hot_hv      3.99  6.88   5.37   1.43 to 1.45       0.20             0.9998
ff_cold_lv     5.02  8.07   3.87   1.16 to 1.20       0.99             0.9999
ff_hot_lv      3.69  5.51   3.92   1.27 to 1.28       0.41             0.9995
ff_rc_high     4.76  8.98   5.33   1.22 to 1.26       0.06             0.9999
ss_rc_low      4.49  8.84   4.96   1.26 to 1.29       0.16             0.9998
=============  ====  =====  =====  =================  ===============  ==============

This bench measures A1 its own way (two P1 on one input source), so its A1 differs a little
from ``pre1_block``'s.

Latch (``latch_block``)
-----------------------

The latch decides 6 and 20 mV of either sign at held-input common modes of 1.0, 1.25 and 1.5 V.
It is right at every corner but ff_hot_lv, where three of the six decisions at 1.5 V come out
wrong. At 1.62 V the latch's inputs sit 0.12 V below the supply there. The second preamplifier
does not hold its outputs that high at that crossing (1.27 to 1.28 V in ``pre2_block``), so the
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

* P1's gain at ff_hot_lv, 3.81 to 3.89 against at least 4.
* The latch at a 1.5 V input common mode at ff_hot_lv, outside what P2 delivers there.

Nothing else stopped working or missed its limit at a crossing.
