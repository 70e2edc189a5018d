Gap timer detectors that track badly or race
=============================================

Each gap timer used to trip on an NMOS detector held against a PMOS pull-up that was on for the
whole gap (see "Gap timer crowbar kept"). We wanted a detector with nothing pulling against it,
which turned out to be harder than it looks. An NMOS whose gate is the falling timer node trips
near its threshold only by turning off, and turning off does nothing unless some other device
pulls the other way. Detectors that turn on instead were tried first and did not track the
corners.

A CMOS inverter on the timer node (pull-up gated by the node) stretched the ss_cold gap, because
its PMOS has little overdrive when the node is near the NMOS threshold. With a 0.84 um pull-up
the gaps were 0.55, 0.81 and 0.51 ns at tt, ss_cold and ff_hot, 1.47x from tt to ss_cold
against 1.32x for the old detector. A low-threshold PMOS (pfet_01v8_lvt, 1.0/0.35) kept 1.32x,
but it conducts with the NMOS over most of the ramp, so it saved nothing (848.5 against
854 uW at tt). A PMOS detector that turns on once the node has fallen by |Vtp| and charges a
precharged node gave 0.78, 1.15 and 0.52 ns (2.2x), because |Vtp| grows and the tail current
falls at ss_cold.

The detector is now an NMOS whose gate sits two diode drops up (timer_ref, from about 1 uA) and
whose source is the timer node. It turns on once the node has fallen to about one threshold and
then hands the tail current to a precharged node (fire), so it trips near the NMOS threshold
like the old one and nothing pulls against it. Two more failures came up on the way.

- The snap that pulls the timer node down after the trip was first taken from the reset NAND,
  whose output is high until the NAND has switched. At the rise of CLK the snap and its clock
  switch were both on for that NAND delay, and at tt they pulled the node from 1.83 V to
  0.9 V within 80 ps, so a race set half of the gap. The snap now comes from the detector's own
  inverter, which is low until the trip.
- With the fire node driving the NOR and the NAND directly, the falling NAND output coupled
  through their gates into the floating fire node and pulled it from 1.84 V to about 1.47 V.
  The reset then started 43 ps after PH2 fell instead of 37 ps at tt. The fire node now drives
  one small inverter, and the NOR and NAND get a buffered run signal as before.

The figures below are from the schematic in the phase_block testbench (`signoff sim
signoff/chodroop.toml phase_block` at each corner, with 120 fF on RST2_B for P2's smaller resets
and LOGIC_EN low for the power).

=====================  ===================  ===================  ===================
Figure                 tt                   ss_cold              ff_hot
=====================  ===================  ===================  ===================
gap_a_ns, gap_b_ns     0.433, 0.435         0.573, 0.567         0.406, 0.416
rst1_low_ns            0.280                0.341                0.289
rst2_low_ns            0.285                0.342                0.297
reset_margin_ps        36.4                 56.7                 23.0
edge_max_ps            78.4                 109.3                73.1
clk_to_ph1_ns          0.220                0.309                0.174
avdd_power_uw          847                  716                  1047
=====================  ===================  ===================  ===================

At tt the two timers now take 200 fJ a conversion against 274 fJ, mostly because the timer node
carries a smaller gate load (2.5 um instead of 3.5 um) and the tail is shorter (0.5 um). Note
that the phases wait for timer_ref to charge after power-up. In a transient of the generator
alone with AVDD ramped up over 20 ns, PH1 first rose after 50 ns at tt and 75 ns at ss_cold, and
timer_ref settled within 0.3 us.

The rebuilt generator was not kept. In the whole converter it moved the trim bench's smallest
step at ss_cold from 1.53 to 1.47 mV against 1.5 mV and the untrimmed offset sigma at tt from
6.0 to 6.75 mV, with the P2 as before (``signoff sim``, 2026-12-21), so the generator with the
fighting pull-ups is back, see "Attempts at the power row".
