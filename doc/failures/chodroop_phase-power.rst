Phase generator power against its budget
========================================

The generator draws 1.68 mW from AVDD at tt, 250 MS/s, against a budget of 0.75 mW for the
generator, its buffers and the clock wiring. The budget cannot hold the estimated loads: the six
outputs drive 970 fF in all (600 fF of it wire), and charging that once a cycle at 1.8 V already
takes 0.79 mW.

Most of the rest goes into the last two stages of each buffer. The PMOS of the kit gives about
0.18 mA/um at tt, so an 80 ps rising edge into 160 fF needs about 38 um of PMOS, and its gate adds
about 70 fF for the stage before it to drive. Relaxing the edges to 100 ps saves only about 10% of
the buffer power. The loads or the budget have to change, not the buffers.
