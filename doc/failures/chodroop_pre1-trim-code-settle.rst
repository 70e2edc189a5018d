Trim code change is not settled in the next conversion
======================================================

The gate-swapped array moves only gate lines, but the first conversion after
a change from code 0 to 63 or back still differs from a run that had the new
code from the start. In the P1 block testbench the code changes 1 ns after a
sampling edge. The difference is 1.3 mV at tt, 4.6 mV at ss_cold and 0.74 mV
at ff_hot, input referred, against 0.5 mV. The bias line accounts for
only 0.1 to 0.3 mV of it (the drift from the third to the seventh conversion
of the static run).

At code 0 or 63 the output of the array is proportional to the voltage
between the two gate lines of each bit, so any disturbance of TREF_HI, TREF_LO
or the gate lines after a swap appears almost one for one at the input. The
drain nodes DPT/DNT also move by about 50 mV between the two ends, and the
side with little current settles slowly.

Doubling every gate-line switch made it worse (21 mV at ss_cold), so charge
injected by the switch edges into the gate and reference lines is the likely
cause, not their resistance. This is still open. Candidates are dummy
half-size devices against the injection, a larger reference capacitance at the
array, and a fixed current in the trim cascodes.
