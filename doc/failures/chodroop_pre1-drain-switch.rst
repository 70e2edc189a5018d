NMOS drain switches on PH1 lose the signal in P1
================================================

The first P1 had series NMOS switches, gated by PH1, between the pair drains
and XP/XN. With XP/XN starting at AVDD the switches never enter triode, so they
run as cascodes for the whole evaluation. The pair drain node then has to build
a differential voltage of about the signal current over the cascode gm before
any of that current reaches XP/XN, and the charge parked there is lost. With
the trim array on the same node this node held about 60 fF and A1 came out at
2.2 to 3.5, and with the trim array on its own cascode the input-referred trim
step moved 2:1 between ss_cold and ff_hot because only the main path kept the
loss.

We now join the pair drains to XP/XN through PMOS switches driven by a local
PH1_B, which sit in triode during PH1, so the drain capacitance simply adds to
the integrating capacitance. The trim array keeps a cascode, but its tail
never stops, so its drain node holds its code-dependent state between
evaluations and passes its current at full weight.
