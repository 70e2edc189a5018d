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
