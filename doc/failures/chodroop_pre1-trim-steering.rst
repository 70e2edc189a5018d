Trim steering on shared nodes settles too slowly
================================================

The first P1 selected a straight or a crossed reference pair per bit with a
switch in its source. In the block testbench the first conversion after a
change from code 32 to 63, made 1 ns into the hold, was still 83 mV (input
referred, tt) away from the settled threshold, because a newly selected source
node charges only from its share of the trim tail.

We then kept every pair conducting and steered its two drains onto one cascode
per side, as planned. That still left 22 mV. The shared cascode source node
holds about 120 fF of device drains and switches, and its current moves between
2.4 and 7.2 uA with the code, so its voltage has to move by about 45 mV through
a conductance of a few tens of uS. That takes several nanoseconds.

The fix keeps nodes with large capacitance at a fixed current. Bits 3 to 5 give
every device its own cascode and steer at the cascode drain, driven
make-before-break, so the device drains never see the code directly. Bits 0 to
2 stay on a shared cascode, which also carries a fixed 1.2 uA from VBIAS so it
follows a code change within a few hundred ps. DCP and DCN are shorted while
PH1 is low, so a code change in the hold finds them at the same voltage. The
first conversion is now within 0.19 mV at tt, 0.43 mV at ss_cold and 0.15 mV at
ff_hot.

What remains comes from the TREF_LO device drains of bits 3 to 5. They carry
about 36 nA per unit, so they settle in about 1 ns, and their cascodes have a
gain of only about 5 with the headroom left at 1.62 V, so they still see the
code-dependent level of DCP and DCN during PH1. More cascode headroom or more
trim current would be needed to go further, and both cost gain at ss_cold.

The steering array was not taken into the converter, because of its energy and PH1 load. The
gate-swapped array that replaced it is described in "Trim code change is not settled in the next conversion".
