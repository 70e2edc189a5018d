Sine bench judged codes at the wrong instant
============================================

The sine bench first took its ideal codes from the input at the current-weighted centre of
P1[4]'s window, about 0.8 ns before PH1 falls. On the whole converter the instant that the
codes follow is about 0.1 ns earlier than that, because the joined input bus, the series gate
of the selector and each P1 gate form a low-pass in front of the pair. At 121 MHz and full
scale that 0.1 ns is 15 mV.

The bench now finds the delay by fitting one sine of the known frequency to the input and one
to the codes over the same 64 sampling edges, and takes the ideal codes that long before each
edge. A constant delay is latency, not error. The window centre of P1 is still printed
(``window_centre_ns``) beside the fitted ``aperture_ns``, and the fit also gives the window gain.
