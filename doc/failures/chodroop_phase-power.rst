Phase generator power against its budget
========================================

The first generator drew 1.68 mW from AVDD at tt, 250 MS/s, against a budget of 0.75 mW for
the generator, its buffers and the clock wiring. With the loads of the converter as it now
stands (900 fF in all, 240 fF of it wire) the rebuilt generator draws 1.50 mW at tt, and the
budget still cannot hold. Charging the loads once a cycle at 1.8 V already takes 0.73 mW.

The rest is mostly what 80 ps edges cost. The kit's PMOS gives about 0.18 mA/um at tt, and an
80 ps rising edge into 110 fF takes about 28 um of it, so the final stages' gates add 40 to 45%
of their load for the predrivers to charge. We sized each final stage to just meet
80 ps at tt (110 ps at ss_cold) and the predrivers and gates for the least total power.

=====================================  ==========
Where the power goes (tt, 250 MS/s)    uW
=====================================  ==========
Loads (estimates, 900 fF)              729
Final stages, own drains and crowbar   165
Predrivers, mostly final-stage gates   327
NAND and NOR gates                     115
Two gap timers                         112
Clock split                            52
Total                                  1500
=====================================  ==========

The loads or the budget have to change, not the buffers.
