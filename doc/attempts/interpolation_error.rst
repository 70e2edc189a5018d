Attempts at the interpolation error row
=======================================

The project's row asks for every interpolated threshold of the core to lie within 1 mV of the
mean of its two neighbours' thresholds, at every corner. The ``ripple`` bench measures it in its
ripple-free searches, with both neighbouring inputs at one level.

Attempt 1
---------

Whole converter (schematic) with the first-cut blocks. The largest error was 1.64 mV at tt,
0.56 mV at ss_cold and 1.99 mV at ff_hot. At ff_hot the five ripple-free searches of one
threshold also spread by 4 mV, so part of that figure is the repeatability of the search there
rather than interpolation. Not yet analysed further.
