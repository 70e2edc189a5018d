Phase generator resets shorter than the gaps
============================================

In the whole converter RST1_B and RST2_B were low for only 0.16 to 0.22 ns at half swing, and
for about 0.1 ns below 10% of AVDD at tt. The preamplifiers were sized for a reset that lasts
the whole gap (0.35 to 0.4 ns), so P1's outputs kept 15% of the previous conversion and the
converter showed about 25 mV of memory.

The resets came from a second pair of delay chains beside the gap timers. Each pulse was the
difference of two of those delays, tuned only to stay clear of the phases, and nothing tied
its width to the gap it was meant to fill.

We now build each reset from the same two signals as the phase that follows it, the clock half
and the timer that ends the gap. In gap A, RST1_B is the NAND of clk_p and timer_a_run (high
while the timer runs), and PH1 is the NOR of clk_n and timer_a_run. At the gates a reset and a
phase exclude each other, and the reset lasts as long as the gap less two edge spacings. The
spacing at the outputs comes from the gate types and the reset predriver:

- The reset starts late because the NAND pulls down through two series NMOS and the reset
  predriver has a weak PMOS, while the NOR ends the previous phase through one NMOS.
- The reset ends early because the NAND pulls up through one wide PMOS and the reset
  predriver has a strong NMOS, while the NOR starts the next phase through two series PMOS.

The resets now stay below 10% of AVDD for 0.31 to 0.39 ns over the corners, and their edges
sit at least 25 ps from the phase edges at half swing. Taking a reset from the buffered phase
outputs does not work for its trailing edge, because a reset that ends on the rising phase
itself ends after it. A wider reset also needed gaps that track better over the corners (see
"Phase generator gaps from inverter chains").
