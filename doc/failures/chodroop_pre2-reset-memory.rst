P2 outputs kept part of the previous conversion
===============================================

With reset PMOS devices of W = 2 um, YP and YN did not reach AVDD within gap B at ss_cold. After a conversion with 0.4 V across the P2 inputs, about 97 mV of the old output difference was still there when PH2 began, which is roughly 15 mV at the P2 input for the next conversion.

The reset time constant was about 0.13 ns against a gap of 0.35 to 0.4 ns. The reset devices are now W = 6 um, which leaves 0.4 mV after the same step with a 0.4 ns gap and 1.6 mV with a 0.35 ns gap. The larger drains cost some hold capacitance, so the MIM capacitors went from 3.5 um to 3.2 um on a side and the tail length from 2.5 um to 2.2 um to keep the gain at least 3 at ss_cold with a 0.9 V input common mode.
