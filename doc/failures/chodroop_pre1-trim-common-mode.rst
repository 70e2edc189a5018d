Trim current shares the output common-mode budget
=================================================

The trim array conducts all the time, and in PH1 both halves of its current
discharge XP/XN together with the pair. The output common mode at the end of
PH1 has to stay at or below 1.45 V at ff_hot, and at or above 0.9 V at
ss_cold, which fixes the total current on the outputs in PH1 at about 31 uA for
our outputs. The gain is then the drop times the pair's gm/Id times its share
of that current, while the trim step is set by the ratio of trim current to
pair current. With units in weak inversion each code moves about 2% of the
trim current between the sides.

In exploratory runs at tt a trim current of 10 uA gave a step of only 0.9 mV.
Raising it to 15 uA gave 1.7 mV but cut A1 to 4.2 at tt and 3.8 at ff_hot. A
stronger-inversion pair (2/1.2 instead of 8/0.35) lowered gm/Id and gave A1 of
about 3 at every corner. With 15 uA in the tail and 16 uA in the array, A1 was
3.83 to 3.94 at ff_hot and the step 1.43 to 1.52 mV at ss_cold, so both missed
by a few percent, in opposite directions.

We now give part of the trim current back to DP and DN in PH1 with two matched
PMOS sources (MCMP, MCMN, biased by a 1 uA PMOS diode from VBIAS). Outside PH1
the pull-ups hold DP/DN at AVDD and the sources carry nothing. The tail is 17
uA and the array 20 uA. The cell first also had a 1 uA bleed on each cascode
source, which was removed when the cascode sources were tied in the hold. A first try with 4 uA
per source left the outputs at 1.50 V at ff_hot, because the mirror delivers
about 1.6 times its ratio there. With 2 uA per source the common mode is 1.32
to 1.36 V at ff_hot and 1.03 to 1.08 V at ss_cold.

The array was later raised to 22 uA to give the smallest step some margin at ss_cold, which
costs 4 to 5% of A1 at every corner (4.05 at ff_hot, tap 1). The record is in "Attempts at the
trim rows".

The cost is supply current. Everything but the pair runs all the time, so P1
takes about 80 uW at ff_hot and 56 uW at ss_cold, against 64 and 44 uW before.
