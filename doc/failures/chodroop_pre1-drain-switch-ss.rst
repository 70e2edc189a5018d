Regular PMOS drain switches saturate at ss_cold
===============================================

In the first cut of the gate-swapped trim array the pair drains still joined
XP/XN through regular pfet_01v8 switches of 0.84/0.15. At ss_cold the outputs
end PH1 near 1.0 V, so the switch has about 1.0 V of gate drive against a
threshold of about 0.75 V. It leaves triode early in PH1 and acts as a common
gate stage, and the pair drain node then integrates the signal on its own
capacitance. In the exploratory runs DP-DN reached 93 mV while XP-XN held
21 mV, and A1 was 2.1 at tap 1 and 1.5 at tap 15 (tt gave 3.7 and 3.9).

The switches are now pfet_01v8_lvt of 1/0.35, which stay in triode to the
lowest output level. The pair current no longer runs through the output
resets in gap A either. Two small PMOS on PH1_D hold DP/DN at AVDD outside
PH1 and carry the pair and trim currents, so the resets only have to restore
the charge taken in PH1. With both changes A1 at ss_cold came out at 6.2 and
6.9 with the earlier, weaker trim setting.
