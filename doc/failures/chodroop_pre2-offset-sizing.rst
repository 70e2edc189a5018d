P2 input pair too small for its offset budget
=============================================

The planned P2 input pair of W = 2 um, L = 0.5 um gives about 6.1 mV of offset sigma, not the 4.75 mV that the nfet_01v8 matching constant of 3.356 mV um suggests. The kit multiplies the threshold mismatch of nfet_01v8 by a factor that grows at short length and narrow width (about 1.29 at this size). A short, wide pair of W = 4 um, L = 0.25 um with the same area was no better, with 6.4 mV predicted and 7.5 mV over 16 draws.

The pair is now W = 3.5 um, L = 0.5 um, which predicts 4.3 mV and gave 4.8 mV over 72 fixed-seed draws at tt. The interpolating P2 uses halves of W = 1.75 um and gave 4.4 mV. The gate area that each P1 output drives is therefore 75% larger than planned.
