Source-side tail switch kicked the bias line
============================================

The tail switch was first placed between the tail's source and AVSS, as in
the earlier cell. In the hold the tail's source floats up to about 0.13 V,
and when the switch closes in gap A the tail's gate capacitance pulls VBIAS
down. With 50 fF of decoupling the line dropped 33 mV at every gap A and
recovered over several nanoseconds, so the tail ran short of current through
gap A and the source node started PH1 70 mV above its settled level (tt,
tap 1).

The switch now sits between the source node and the tail's drain, and the
tail's gate and source never move. VBIAS moves by a few millivolts, the
decoupling is 10 x 10 um of MIM, and the source node moves by 1.6 to 6 mV over
the first 200 ps of PH1 at the three corners. Most of what is left comes from
the drains stepping up to XP/XN at the start of PH1 (DIBL of the 0.35 um pair).
