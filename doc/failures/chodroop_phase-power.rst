Phase generator power against its budget
========================================

The first generator drew 1.68 mW from AVDD at tt, 250 MS/s, against a budget of 0.75 mW for
the generator, its buffers and the clock wiring. With the loads of the first whole converter
(860 fF on the six outputs in the phase_block testbench) the rebuilt generator drew 1385 uW,
and the budget could not hold, because charging those loads once a cycle at 1.8 V already
took about 700 uW.

The preamplifiers and latches were then redesigned with lighter clock inputs. The testbench
now loads the outputs with the converter's totals plus 10% (572 fF in all), and the final
stages, predrivers and first gates were scaled down with their loads as described in "Phase
generator resized for the lighter loads". The loads now take 463 uW and the generator itself
about 490 uW.

All figures below come from the schematic in the phase_block testbench at 250 MS/s.

====================================  ========  ========  ========
avdd_power_uw                         tt        ss_cold   ff_hot
====================================  ========  ========  ========
Old sizing, old loads (860 fF)        1385      1170      1722
Old sizing, new loads (572 fF)        1146      950       1488
New sizing, new loads (572 fF)        954       803       1188
====================================  ========  ========  ========

At 500 MS/s and tt the generator draws 1910 uW (2775 uW before). The generator is still above
0.75 mW, so the budget line in the architecture has to follow the measured figure.
