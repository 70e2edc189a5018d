Latch decisions depended on the print step
==========================================

When the latch testbench was extended to held inputs at 1.0, 1.25 and 1.5 V common mode, every decision at 1.5 V and ss_cold came out inverted, including the 20 mV ones. The same deck with a 5 ps step decided correctly.

The cause was the 50 ps print step, which also caps the internal step. The input pair pulls about 250 mV of common-mode charge out of the held nodes within the first 100 ps of evaluation, and regeneration starts during that kick. With 50 ps steps ngspice crossed this in too few points and let the wrong side win. The testbench now runs at 10 ps, where the failing decision comes out right as it does at 5 ps. The block is small, so the finer step costs about a second a corner, and it should be used for any deck that resolves a few millivolts.
