Phase generator reset pulse at the wrong clock edge
===================================================

When the node that ends RST1_B was precharged from clk_p, RST1_B pulsed a second time at the
fall of CLK. The node rose at once while the delayed clock into the same NAND was still high,
so for about 140 ps both NAND inputs were high. RST2_B did the same at the rise of CLK.

We now precharge and discharge that node from the delayed clock itself (late_a, late_b). The
node can only rise after the delayed clock has fallen, so the NAND cannot see both inputs high
outside the gap, and the reset width becomes the node's own discharge time.

The late and early nodes are gone since the resets were rebuilt from the phase timers, as
described in "Phase generator resets shorter than the gaps".
