Phase generator resized for the lighter loads
=============================================

The loads on PH1, PH2, RST2_B and LCLK fell to between half and two thirds of their old
values. We scaled each final stage and its predriver by the ratio of its new to its old load,
which keeps the edges near 80 ps at tt, and grew the LOGIC_CLK chain by about 1.4x for its
33 fF.

That first pass broke the reset spacing. RST1_B ended 0.8 ps after PH1 rose at tt and 5.9 ps
after at ff_hot. The NOR that starts PH1 now drove half the predriver gate it had before, so
PH1 rose earlier, while the RST1 NAND and its predriver kept their old sizes. Each NOR and
NAND has to be scaled with the predriver it drives, so that the ratio between a phase path and
its reset path stays the same.

Halving the PH1 NOR pull-up (2.2 to 1.1 um) went too far the other way. At ss_cold its two
series PMOS gave PH1 a 114 ps lag after the end of RST1_B, and gap A grew to 0.59 ns. A
narrow series stack slows down much more at ss_cold than the single PMOS of the NAND, so the
NOR pull-ups were left a little wider than their load alone would ask (1.3 um for PH1, 1.55 um
for PH2). The lighter timer outputs shortened both gaps, so the long-channel tails were
narrowed (0.9 um for gap A, 0.86 um for gap B) to bring the resets back above 0.28 ns at tt.

Figures from the schematic in the phase_block testbench, 250 MS/s. The spacing is the
smallest time between a reset edge and the neighbouring phase edge at half swing.

=====================  ========  ========  ========
Figure                 tt        ss_cold   ff_hot
=====================  ========  ========  ========
gap_a_ns               0.432     0.570     0.442
gap_b_ns               0.436     0.563     0.454
ph1_ns                 1.525     1.372     1.521
ph2_ns                 1.607     1.495     1.583
rst1_low_ns            0.281     0.338     0.326
rst2_low_ns            0.285     0.337     0.337
reset_margin_ps        35.5      53.2      22.9
overlap_ok             1         1         1
edge_max_ps            79.3      108.1     72.7
logic_rise_ps          99.6      151.4     77.8
avdd_power_uw          954       803       1188
=====================  ========  ========  ========

At 500 MS/s and tt the gaps, resets and edges are the same to within 0.3 ps, with PH1 and PH2
0.53 and 0.61 ns wide. Note that rst1_low_ns at tt sits on its 0.28 ns limit, as it did before.
