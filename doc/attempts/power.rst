Attempts at the power row
=========================

The row asks for at most 2.6 mW from AVDD at tt and 250 MS/s, clock generator and buffers included,
ladder excluded. Each attempt below is a run of the ``sine`` bench on the whole converter
(schematic), which prints ``avdd_power_mw``.

Attempt 1
---------

First cut of every block, with 100 fF of estimated wiring on each clock net. The bench gave
2.99 mW. By block runs the phase generator took about 1.7 mW of it, because its buffers drove
about 1 pF (600 fF of it the wiring estimate), the P2 tails were long devices whose gates sat on
PH2, and the generator's delay nodes drew crowbar current through slow edges.

Attempt 2
---------

The phase generator was rebuilt with resets that span the gaps and with its buffers sized for
the measured gate loads, the P2 tails were moved off PH2 behind small switches, and the clock
wiring estimate became 40 fF a net. The ``sine`` bench gave 2.564 mW, which meets the row. The
phase generator alone draws 1.50 mW in its block bench, against the plan's 0.75 mW line, so the
margin is small.

Since then the lighter P2, the latch with half its clock load and the resized phase generator
brought the row to 2.12 mW at tt on the schematic, which meets it. The drawn slice needs the
schematic to give back power for its wiring, and the next two attempts tried that. Every figure
below is from the schematic, ``signoff sim`` on 2026-12-21, except where a sign-off run is named.

Attempt 3
---------

P1's trim tail was switched with P1's own tail. It saved 0.06 mW, not the 0.16 mW estimated,
because the tail carries about 17 uA in hold, not 22.7 uA. The array's common source rose
0.12 V in every hold and kicked the even taps about 23 mV low in gap A, so ``sine_memory`` at tt
came to 9.03 mV against 5 and ``trim_step_min`` at ss_cold to 1.22 mV against 1.5. See
"Switched trim tail kicked the reference ladder". Not kept.

Attempt 4
---------

The phase generator got a LOGIC_EN input that holds LOGIC_CLK low outside calibration, gap
timers whose detector nothing pulls against, and a RST2_B driver for lighter loads, and both P2
got 2 um resets and a 1 um PMOS between their outputs on RST2_B (see "Gap timer detectors that
track badly or race" and "P2 reset devices too small for gap B"). The ``sine`` bench gave
2.04 mW at tt, with no code error and a sine memory of 2.10 mV, and the ``ripple`` bench an
interpolation error of 0.53, 0.82 and 0.70 mV at tt, ss_cold and ff_hot. The sign-off run of
``.ci/run`` in a fresh clone on commit 229a0ee then failed on ``trim_step_min``, 1.47 mV at
ss_cold against 1.5 (1.53 mV before), and the untrimmed offset sigma rose from 6.0 to 7.8 mV at
every corner. The same phase generator with the old P2 gave 1.47 mV and 6.75 mV at those
points, so the rebuilt gap timers moved both, and the P2 change added about 1 mV of untrimmed
offset. With 1.5 um resets instead of 2 um the interpolation error at ss_cold had been 1.11 mV
against 1 mV. Not kept: the phase generator and both P2 are as before.

The power row is met on the schematic, but the give-back that the drawn slice needs is still to
be found. The next places to look are the phase generator's drivers, which are sized for 80 ps
edges at a fan-out of 2.3, and the gap timers, with the trim bench and the offset bench run at
every corner before the converter's sign-off.
