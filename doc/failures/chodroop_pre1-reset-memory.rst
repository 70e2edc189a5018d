Output reset too weak for a full-scale sample at ss_cold
========================================================

With 1 um reset devices and a 0.84 um equaliser on RST1_B, a previous sample
at 1.2 V followed by VIN 6 mV below tap 1 left XP-XN 8.8 mV away from its
steady value at the sampling edge (ss_cold, P1 block testbench, bus capacitor
on VIN). The outputs fall about 0.55 V in PH1 and the reset has only the 0.4
ns of gap A, so a few percent of the old difference survived.

The resets and the equaliser are now 2 um. The error is 1.42 mV at ss_cold,
1.32 mV at tt and 0.36 mV at ff_hot (0.34, 0.30 and 0.09 mV at the input).
RST1_B sees about 8 fF a P1 instead of 5 fF.
