Shrunk latch was slow in its SR stage
=====================================

To cut the clock load and the energy per decision, the latch was first shrunk throughout: minimum-width precharge devices, a 2 um tail, a 2 um input pair and 0.6 um devices in both NAND gates. At ss_cold with a 1.0 V common mode, 20 mV then took 0.78 ns to reach Q against 0.5 ns.

The StrongARM itself was not the problem. RESET_B crossed half the supply 190 ps after LCLK, but Q needed another 350 ps. A falling Q waits for QB to rise and then discharges its 10 fF through a two-device stack, and the 0.6 um devices were too weak for both steps.

The NAND gates are now sized for their loads. The pull-ups and bottom devices on SET_B and RESET_B are 1.2 um and equal on both sides, so the StrongARM outputs stay balanced. The top device that discharges Q is 2 um, while the one on QB, which drives only a stub, is 0.6 um, and the two holding pull-ups are at minimum width. With the input pair at 4 um and the tail at 2.5 um, 20 mV reaches Q in 0.42 ns at ss_cold.
