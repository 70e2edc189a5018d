Regular-Vt input gates do not pass the input at ss_cold
=======================================================

The selector was first built from nfet_01v8 and pfet_01v8 transmission gates.
At ss_cold and 1.62 V a 1 um / 2 um gate measured 57 to 330 kohm for inputs
between 0.8 and 1.0 V, so the input pair gates never recovered from the kick of
the tail switching on, and A1 at ss_cold fell to 1.4. The gates are now
nfet_01v8_lvt 4/0.35 and pfet_01v8_lvt 8/0.35, about 2.5 kohm at the worst
input, and the always-on gate on the tap side is the same size.
