Phase generator sizing for power
================================

The generator drew 1466 uW at tt in the phase_block testbench with 20 fF on LOGIC_CLK, of
which the six loads take 680 uW. The final stages were already at 75 to 78 ps at tt, so their
gates (about 330 uW through the predrivers) could not shrink. We cut the rest: the LOGIC_CLK
chain was cut to a 4 um output for its 20 fF, the NOR and NAND pull-ups were halved, the timer
nodes were made smaller and the timers' pull-ups went to the minimum width. The slower predriver
inputs cost a little at the outputs, so four final PMOS grew by 2 to 11% to hold 80 ps at tt.
The result is 1385 uW at tt, 81 uW less, and 1223 uW with the P1 and P2 nets
30% lighter.

Two changes did not work at first.

The reset spacing depends on the ratio of the NOR and NAND pull-ups, not on their size. With the
NOR pull-ups at 3.0 um against the NAND's 1.2 um, RST1_B ended only 7 ps before PH1 rose at tt and
the phases overlapped the resets at ff_hot. Both pull-ups must be scaled together. The NAND
pull-up stays at about half of the NOR's series pull-up (1.2 against 2.2 um), which leaves 25 ps
at ff_hot.

The smaller timer node (3.5 um load instead of 4.74 um) tracks the corners less well. The gap
grows by 1.33x from tt to ss_cold, against 1.23x before, because the PMOS gate load is a smaller
part of the node. The tail was set so that the gap at ss_cold stays near 0.58 ns. This leaves
the reset below 10% of AVDD for only 0.28 ns at tt, which is the limit. A wider gap at tt needs
better tracking first.

=====================  ========  ========  ========
Figure                 tt        ss_cold   ff_hot
=====================  ========  ========  ========
gap_a_ns               0.435     0.580     0.439
gap_b_ns               0.439     0.580     0.445
rst2_low_ns            0.281     0.344     0.318
reset_margin_ps        34.6      54.3      25.2
edge_max_ps            79.7      109.1     71.7
avdd_power_uw          1385      1170      1722
=====================  ========  ========  ========
